frequency = 32768.0
rm 70e3
