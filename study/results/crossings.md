# Chosen mirrors at the crossing corners

Made by `python3 study/mirrors.py -j 4`.

### mirror_hvn (hvn_c, 2 units of 2 x 9/10)

| corner | process, VDD, temperature | error % 200p | V(IN) mV 200p | error % 1n | V(IN) mV 1n | error % 10n | V(IN) mV 10n |
|---|---|---|---|---|---|---|---|
| ss_hot_low | ss, 0.8 V, 85 C | 0.06 | 248 | 0.03 | 319 | -0.01 | 421 |
| ff_hot_low | ff, 0.8 V, 85 C | 0.27 | 161 | 0.07 | 231 | 0.03 | 331 |
| ff_cold_high | ff, 1.2 V, -25 C | 0.10 | 365 | 0.09 | 411 | 0.07 | 478 |
| sf_cold_low | sf, 0.8 V, -25 C | -0.01 | 433 | -0.04 | 479 | -0.09 | 547 |
| sf_hot_high | sf, 1.2 V, 85 C | 0.13 | 227 | 0.09 | 298 | 0.07 | 399 |
| fs_cold_low | fs, 0.8 V, -25 C | 0.01 | 388 | -0.02 | 434 | -0.06 | 502 |
| fs_hot_high | fs, 1.2 V, 85 C | 0.21 | 183 | 0.11 | 254 | 0.09 | 354 |

### mirror_hvp (hvp_d, 2 units of 1 x 10/7)

| corner | process, VDD, temperature | error % 200p | V(IN) mV 200p | error % 1n | V(IN) mV 1n | error % 10n | V(IN) mV 10n |
|---|---|---|---|---|---|---|---|
| ss_hot_low | ss, 0.8 V, 85 C | 0.19 | 512 | 0.03 | 432 | -0.05 | 318 |
| ff_hot_low | ff, 0.8 V, 85 C | 0.42 | 604 | 0.12 | 525 | 0.01 | 413 |
| ff_cold_high | ff, 1.2 V, -25 C | 0.07 | 752 | 0.05 | 701 | 0.01 | 627 |
| sf_cold_low | sf, 0.8 V, -25 C | -0.04 | 328 | -0.07 | 276 | -0.10 | 202 |
| sf_hot_high | sf, 1.2 V, 85 C | 0.66 | 981 | 0.23 | 902 | 0.10 | 789 |
| fs_cold_low | fs, 0.8 V, -25 C | -0.06 | 280 | -0.09 | 227 | -0.12 | 152 |
| fs_hot_high | fs, 1.2 V, 85 C | 0.53 | 935 | 0.18 | 855 | 0.07 | 742 |

### mirror_n (a, 2 units of 3 x 2.5/10, cascode 3 x 0.25/10)

| corner | process, VDD, temperature | error % 10n | V(IN) mV 10n |
|---|---|---|---|
| ss_hot_low | ss, 0.8 V, 85 C | -0.02 | 359 |
| ff_hot_low | ff, 0.8 V, 85 C | 1.02 | 184 |
| ff_cold_high | ff, 1.2 V, -25 C | -0.17 | 367 |
| sf_cold_low | sf, 0.8 V, -25 C | -0.09 | 503 |
| sf_hot_high | sf, 1.2 V, 85 C | 0.18 | 313 |
| fs_cold_low | fs, 0.8 V, -25 C | -0.15 | 412 |
| fs_hot_high | fs, 1.2 V, 85 C | 0.64 | 225 |

3084 ngspice runs, 0 failed, 4 processes at once, 131 s.
