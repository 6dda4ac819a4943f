# mirror_hvp candidates, sg13_hv_pmos

Made by `python3 study/mirrors.py -j 4`.

### Ratio error (%) at the three corners

Ratio error is I(OUT)/iin - 1 with OUT held at VDD/2. Area is the gate area of one side in um2, W/L that of one side.

| cell | size | area | W/L | tt 200p | tt 1n | tt 10n | ss_cold 200p | ss_cold 1n | ss_cold 10n | ff_hot 200p | ff_hot 1n | ff_hot 10n |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| hvp_a | 2 units of 1 x 5/10 | 100 | 1 | 0.01 | -0.02 | -0.05 | -0.07 | -0.09 | -0.12 | 0.37 | 0.15 | 0.06 |
| hvp_b | 2 units of 1 x 10/6 | 120 | 3.3 | 0.04 | 0.00 | -0.05 | -0.08 | -0.10 | -0.14 | 0.78 | 0.29 | 0.13 |
| hvp_c | 2 units of 1 x 6/10 | 120 | 1.2 | 0.01 | -0.02 | -0.05 | -0.07 | -0.09 | -0.11 | 0.43 | 0.16 | 0.07 |
| hvp_d | 2 units of 1 x 10/7 | 140 | 2.9 | 0.04 | -0.00 | -0.05 | -0.08 | -0.10 | -0.13 | 0.73 | 0.26 | 0.11 |
| hvp_e | 2 units of 1 x 10/3, 2 fingers | 120 | 13 | 0.13 | 0.06 | -0.02 | -0.08 | -0.13 | -0.19 | 2.66 | 0.63 | 0.28 |
| hvp_f | 4 units of 1 x 6/6 | 144 | 4 | 0.05 | 0.01 | -0.04 | -0.08 | -0.10 | -0.13 | 0.91 | 0.31 | 0.13 |
| hvp_g | 2 units of 2 x 3/10 | 120 | 0.3 | -0.01 | -0.02 | -0.04 | -0.05 | -0.05 | -0.07 | 0.17 | 0.06 | 0.02 |

### V(IN) (mV) at the three corners

| cell | tt 200p | tt 1n | tt 10n | ss_cold 200p | ss_cold 1n | ss_cold 10n | ff_hot 200p | ff_hot 1n | ff_hot 10n |
|---|---|---|---|---|---|---|---|---|---|
| hvp_a | 470 | 407 | 313 | 220 | 168 | 90 | 952 | 873 | 760 |
| hvp_b | 519 | 455 | 364 | 261 | 208 | 133 | 1012 | 933 | 821 |
| hvp_c | 477 | 414 | 321 | 226 | 174 | 97 | 961 | 882 | 770 |
| hvp_d | 512 | 449 | 357 | 255 | 203 | 127 | 1004 | 925 | 813 |
| hvp_e | 578 | 514 | 422 | 310 | 257 | 182 | 1084 | 1004 | 891 |
| hvp_f | 527 | 463 | 371 | 267 | 214 | 139 | 1021 | 942 | 830 |
| hvp_g | 424 | 359 | 260 | 182 | 129 | 45 | 894 | 816 | 697 |

### Headroom at ss_cold (mV)

The OUT limit is the highest OUT voltage, moving away from VDD/2 = 400 mV, up to which the ratio error stays within 5 %.

| cell | V(IN) 200p | OUT limit 200p | V(IN) 1n | OUT limit 1n | V(IN) 10n | OUT limit 10n |
|---|---|---|---|---|---|---|
| hvp_a | 220 | 740 | 168 | 740 | 90 | 738 |
| hvp_b | 261 | 740 | 208 | 740 | 133 | 740 |
| hvp_c | 226 | 740 | 174 | 740 | 97 | 738 |
| hvp_d | 255 | 740 | 203 | 740 | 127 | 740 |
| hvp_e | 310 | 740 | 257 | 740 | 182 | 738 |
| hvp_f | 267 | 740 | 214 | 740 | 139 | 740 |
| hvp_g | 182 | 738 | 129 | 738 | 45 | 730 |

### Mismatch at tt (% of ratio error)

The hand sigma is sqrt(2) A_VT / sqrt(area) / (n U_T) with A_VT = 4.5 mV um (sg13g2_hv_pmos_delvto_mm in models/sg13g2_moshv_mismatch.lib) and n U_T from V(IN) of the nominal tt run at the current divided and multiplied by 1.25. Mean and sigma are over samples 1 to 30 of mos_tt_mismatch.

| cell | area | n U_T 200p (mV) | hand 200p | mean 200p | sigma 200p | n U_T 10n (mV) | hand 10n | mean 10n | sigma 10n |
|---|---|---|---|---|---|---|---|---|---|
| hvp_a | 100 | 39.6 | 1.61 | 0.28 | 1.43 | 42.4 | 1.50 | 0.20 | 1.34 |
| hvp_b | 120 | 39.9 | 1.46 | 0.28 | 1.29 | 40.1 | 1.45 | 0.19 | 1.28 |
| hvp_c | 120 | 39.7 | 1.46 | 0.26 | 1.30 | 41.9 | 1.39 | 0.18 | 1.24 |
| hvp_d | 140 | 39.8 | 1.35 | 0.26 | 1.20 | 40.3 | 1.34 | 0.17 | 1.19 |
| hvp_e | 120 | 40.2 | 1.44 | 0.10 | 1.98 | 39.6 | 1.47 | -0.06 | 2.01 |
| hvp_f | 144 | 39.9 | 1.33 | 0.19 | 1.35 | 40.0 | 1.33 | 0.10 | 1.35 |
| hvp_g | 120 | 39.6 | 1.47 | 0.17 | 1.49 | 48.9 | 1.19 | 0.15 | 1.25 |

3084 ngspice runs, 0 failed, 4 processes at once, 131 s.
