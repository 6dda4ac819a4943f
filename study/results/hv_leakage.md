# hv mirrors at ff_hot and 200 pA

Made by `python3 study/mirrors.py -j 4`.

### Terms of the ratio error at ff_hot, 200 pA

Channel is the ids of the output devices over that of the input devices. Output slope is the part of it that the output's own slope (DIBL and channel-length modulation) gives, taken between VDD/2 and 100 mV nearer the rail and carried down to V(IN). Diode drain is the rest of the channel term, the current that the input gives up because its drain sits at V(IN) and not in saturation. Leakage is ide less ids of the devices on IN and on OUT (junction and GIDL), gate is the gate current of every device, and leakage % is (OUT leakage - IN leakage - gate) / 200 pA. Channel and leakage add up to the error.

| cell | error % | V(IN) to rail (mV) | channel % | output slope % | diode drain % | OUT leakage (pA) | IN leakage (pA) | gate (pA) | leakage % |
|---|---|---|---|---|---|---|---|---|---|
| hvn_a | 1.00 | 126 | 0.98 | 0.26 | 0.72 | 0.046 | 0.018 | 0.000 | 0.01 |
| hvn_b | 0.38 | 156 | 0.37 | 0.13 | 0.24 | 0.046 | 0.020 | 0.000 | 0.01 |
| hvn_c | 0.33 | 161 | 0.32 | 0.13 | 0.19 | 0.042 | 0.018 | 0.000 | 0.01 |
| hvn_d | 0.31 | 163 | 0.30 | 0.12 | 0.17 | 0.039 | 0.018 | 0.000 | 0.01 |
| hvn_e | 0.13 | 197 | 0.13 | 0.08 | 0.05 | 0.028 | 0.014 | 0.000 | 0.01 |
| hvn_f | 3.24 | 96 | 3.22 | 0.28 | 2.94 | 0.054 | 0.019 | 0.000 | 0.02 |
| hvn_g | 3.82 | 93 | 3.78 | 0.32 | 3.46 | 0.092 | 0.029 | 0.000 | 0.03 |
| hvn_h | 24.13 | 49 | 24.09 | 0.86 | 23.23 | 0.108 | 0.024 | 0.000 | 0.04 |
| hvp_a | 0.37 | 248 | 0.18 | 0.13 | 0.05 | 0.785 | 0.387 | 0.000 | 0.20 |
| hvp_b | 0.78 | 188 | 0.31 | 0.20 | 0.11 | 1.567 | 0.617 | 0.000 | 0.47 |
| hvp_c | 0.43 | 239 | 0.18 | 0.13 | 0.05 | 0.941 | 0.451 | 0.000 | 0.25 |
| hvp_d | 0.73 | 196 | 0.27 | 0.18 | 0.09 | 1.567 | 0.638 | 0.000 | 0.46 |
| hvp_e | 2.66 | 116 | 1.55 | 0.36 | 1.20 | 3.016 | 0.798 | 0.000 | 1.11 |
| hvp_f | 0.91 | 179 | 0.32 | 0.20 | 0.12 | 1.883 | 0.712 | 0.000 | 0.59 |
| hvp_g | 0.17 | 306 | 0.07 | 0.06 | 0.02 | 0.473 | 0.276 | 0.000 | 0.10 |

### One device off at ff_hot (pA)

Gate, source and bulk on the rail and the drain VDD/2 or VDD away from it. ids is the channel current at VGS = 0, ijd the drain junction, igidl the gate-induced drain leakage and ige the gate current.

| device | chain | drain | ids | ijd | igidl | ige |
|---|---|---|---|---|---|---|
| sg13_hv_nmos | 1 x 10/10 | vdd/2 | 6.049 | 0.023 | 0.000 | 0.000 |
| sg13_hv_nmos | 1 x 10/10 | vdd | 6.069 | 0.038 | 0.000 | 0.000 |
| sg13_hv_nmos | 2 x 10/10 | vdd/2 | 6.049 | 0.023 | 0.000 | 0.000 |
| sg13_hv_nmos | 2 x 10/10 | vdd | 6.069 | 0.038 | 0.000 | 0.000 |
| sg13_hv_nmos | 2 x 9/10 | vdd/2 | 5.421 | 0.021 | 0.000 | 0.000 |
| sg13_hv_nmos | 2 x 9/10 | vdd | 5.438 | 0.034 | 0.000 | 0.000 |
| sg13_hv_nmos | 2 x 8.5/10 | vdd/2 | 5.107 | 0.020 | 0.000 | 0.000 |
| sg13_hv_nmos | 2 x 8.5/10 | vdd | 5.123 | 0.032 | 0.000 | 0.000 |
| sg13_hv_nmos | 3 x 6/10 | vdd/2 | 3.539 | 0.014 | 0.000 | 0.000 |
| sg13_hv_nmos | 3 x 6/10 | vdd | 3.550 | 0.023 | 0.000 | 0.000 |
| sg13_hv_nmos | 1 x 10/10, 2 fingers | vdd/2 | 12.099 | 0.027 | 0.000 | 0.000 |
| sg13_hv_nmos | 1 x 10/10, 2 fingers | vdd | 12.137 | 0.039 | 0.000 | 0.000 |
| sg13_hv_nmos | 1 x 10/9 | vdd/2 | 6.569 | 0.023 | 0.000 | 0.000 |
| sg13_hv_nmos | 1 x 10/9 | vdd | 6.593 | 0.038 | 0.000 | 0.000 |
| sg13_hv_nmos | 1 x 10/4.5, 4 fingers | vdd/2 | 41.840 | 0.054 | 0.000 | 0.000 |
| sg13_hv_nmos | 1 x 10/4.5, 4 fingers | vdd | 42.224 | 0.079 | 0.000 | 0.000 |
| sg13_hv_pmos | 1 x 5/10 | vdd/2 | 0.706 | 0.393 | 0.000 | 0.000 |
| sg13_hv_pmos | 1 x 5/10 | vdd | 0.707 | 0.677 | 0.031 | 0.000 |
| sg13_hv_pmos | 1 x 10/6 | vdd/2 | 2.393 | 0.783 | 0.000 | 0.000 |
| sg13_hv_pmos | 1 x 10/6 | vdd | 2.397 | 1.352 | 0.063 | 0.000 |
| sg13_hv_pmos | 1 x 6/10 | vdd/2 | 0.844 | 0.471 | 0.000 | 0.000 |
| sg13_hv_pmos | 1 x 6/10 | vdd | 0.845 | 0.812 | 0.038 | 0.000 |
| sg13_hv_pmos | 1 x 10/7 | vdd/2 | 2.032 | 0.783 | 0.000 | 0.000 |
| sg13_hv_pmos | 1 x 10/7 | vdd | 2.036 | 1.352 | 0.063 | 0.000 |
| sg13_hv_pmos | 1 x 10/3, 2 fingers | vdd/2 | 10.233 | 1.508 | 0.000 | 0.000 |
| sg13_hv_pmos | 1 x 10/3, 2 fingers | vdd | 10.264 | 2.609 | 0.126 | 0.000 |
| sg13_hv_pmos | 1 x 6/6 | vdd/2 | 1.444 | 0.471 | 0.000 | 0.000 |
| sg13_hv_pmos | 1 x 6/6 | vdd | 1.447 | 0.812 | 0.038 | 0.000 |
| sg13_hv_pmos | 2 x 3/10 | vdd/2 | 0.430 | 0.236 | 0.000 | 0.000 |
| sg13_hv_pmos | 2 x 3/10 | vdd | 0.431 | 0.408 | 0.019 | 0.000 |

3084 ngspice runs, 0 failed, 4 processes at once, 131 s.
