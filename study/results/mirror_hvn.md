# mirror_hvn candidates, sg13_hv_nmos

Made by `python3 study/mirrors.py -j 4`.

### Ratio error (%) at the three corners

Ratio error is I(OUT)/iin - 1 with OUT held at VDD/2. Area is the gate area of one side in um2, W/L that of one side.

| cell | size | area | W/L | tt 200p | tt 1n | tt 10n | ss_cold 200p | ss_cold 1n | ss_cold 10n | ff_hot 200p | ff_hot 1n | ff_hot 10n |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| hvn_a | 2 units of 1 x 10/10 | 200 | 2 | 0.11 | 0.07 | 0.01 | -0.03 | -0.07 | -0.17 | 1.00 | 0.28 | 0.21 |
| hvn_b | 2 units of 2 x 10/10 | 400 | 1 | 0.05 | 0.03 | -0.00 | -0.02 | -0.04 | -0.10 | 0.38 | 0.13 | 0.10 |
| hvn_c | 2 units of 2 x 9/10 | 360 | 0.9 | 0.05 | 0.03 | -0.01 | -0.02 | -0.05 | -0.10 | 0.33 | 0.13 | 0.10 |
| hvn_d | 2 units of 2 x 8.5/10 | 340 | 0.85 | 0.05 | 0.03 | -0.01 | -0.03 | -0.05 | -0.10 | 0.31 | 0.13 | 0.10 |
| hvn_e | 2 units of 3 x 6/10 | 360 | 0.4 | 0.02 | 0.01 | -0.01 | -0.02 | -0.04 | -0.09 | 0.13 | 0.07 | 0.06 |
| hvn_f | 2 units of 1 x 10/10, 2 fingers | 400 | 4 | 0.13 | 0.09 | 0.03 | -0.01 | -0.05 | -0.13 | 3.24 | 0.38 | 0.22 |
| hvn_g | 4 units of 1 x 10/9 | 360 | 4.4 | 0.15 | 0.10 | 0.04 | -0.01 | -0.06 | -0.14 | 3.82 | 0.45 | 0.25 |
| hvn_h | 2 units of 1 x 10/4.5, 4 fingers | 360 | 18 | 0.46 | 0.33 | 0.17 | 0.06 | -0.06 | -0.22 | 24.13 | 2.43 | 0.70 |

### V(IN) (mV) at the three corners

| cell | tt 200p | tt 1n | tt 10n | ss_cold 200p | ss_cold 1n | ss_cold 10n | ff_hot 200p | ff_hot 1n | ff_hot 10n |
|---|---|---|---|---|---|---|---|---|---|
| hvn_a | 295 | 352 | 434 | 432 | 478 | 546 | 126 | 196 | 296 |
| hvn_b | 319 | 376 | 458 | 452 | 498 | 566 | 156 | 226 | 326 |
| hvn_c | 323 | 380 | 462 | 455 | 502 | 570 | 161 | 231 | 331 |
| hvn_d | 325 | 382 | 465 | 457 | 503 | 572 | 163 | 233 | 334 |
| hvn_e | 353 | 410 | 494 | 479 | 526 | 597 | 197 | 267 | 368 |
| hvn_f | 271 | 328 | 409 | 412 | 458 | 525 | 96 | 166 | 266 |
| hvn_g | 268 | 325 | 406 | 409 | 456 | 523 | 93 | 163 | 263 |
| hvn_h | 227 | 285 | 366 | 377 | 423 | 490 | 49 | 112 | 213 |

### Headroom at ss_cold (mV)

The OUT limit is the lowest OUT voltage, moving away from VDD/2 = 400 mV, up to which the ratio error stays within 5 %.

| cell | V(IN) 200p | OUT limit 200p | V(IN) 1n | OUT limit 1n | V(IN) 10n | OUT limit 10n |
|---|---|---|---|---|---|---|
| hvn_a | 432 | 60 | 478 | 60 | 546 | 62 |
| hvn_b | 452 | 62 | 498 | 62 | 566 | 64 |
| hvn_c | 455 | 62 | 502 | 62 | 570 | 64 |
| hvn_d | 457 | 62 | 503 | 62 | 572 | 64 |
| hvn_e | 479 | 64 | 526 | 64 | 597 | 68 |
| hvn_f | 412 | 60 | 458 | 60 | 525 | 62 |
| hvn_g | 409 | 60 | 456 | 60 | 523 | 62 |
| hvn_h | 377 | 62 | 423 | 62 | 490 | 64 |

### Mismatch at tt (% of ratio error)

The hand sigma is sqrt(2) A_VT / sqrt(area) / (n U_T) with A_VT = 7 mV um (sg13g2_hv_nmos_delvto_mm in models/sg13g2_moshv_mismatch.lib) and n U_T from V(IN) of the nominal tt run at the current divided and multiplied by 1.25. Mean and sigma are over samples 1 to 30 of mos_tt_mismatch.

| cell | area | n U_T 200p (mV) | hand 200p | mean 200p | sigma 200p | n U_T 10n (mV) | hand 10n | mean 10n | sigma 10n |
|---|---|---|---|---|---|---|---|---|---|
| hvn_a | 200 | 35.5 | 1.97 | 0.46 | 1.75 | 35.7 | 1.96 | 0.35 | 1.73 |
| hvn_b | 400 | 35.4 | 1.40 | 0.21 | 1.41 | 36.5 | 1.35 | 0.16 | 1.38 |
| hvn_c | 360 | 35.4 | 1.47 | 0.22 | 1.49 | 36.7 | 1.42 | 0.17 | 1.45 |
| hvn_d | 340 | 35.4 | 1.52 | 0.22 | 1.53 | 36.8 | 1.46 | 0.18 | 1.49 |
| hvn_e | 360 | 35.3 | 1.48 | 0.16 | 1.67 | 38.8 | 1.34 | 0.10 | 1.50 |
| hvn_f | 400 | 35.7 | 1.39 | 0.10 | 1.87 | 35.4 | 1.40 | -0.00 | 1.88 |
| hvn_g | 360 | 35.7 | 1.46 | 0.32 | 1.47 | 35.4 | 1.47 | 0.20 | 1.48 |
| hvn_h | 360 | 35.8 | 1.46 | 0.42 | 1.97 | 35.2 | 1.48 | 0.13 | 2.00 |

3084 ngspice runs, 0 failed, 4 processes at once, 131 s.
