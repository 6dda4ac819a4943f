frequency = 32768.0
rm = 70e3
c0 = 1.35e-12
cl = 1.0e-12
cl_max = 1.9e-12
