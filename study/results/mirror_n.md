# mirror_n candidates, sg13_lv_nmos at 10 nA

Made by `python3 study/mirrors.py -j 4`.

### Ratio error (%) at 10 nA

Area is the gate area of the lower devices of one side in um2.

| cell | size | area | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| plain_2x2 | 1 units of 1 x 2/2 (plain mirror of the earlier study) | 4 | 36.73 | 21.05 | 163.72 |
| parallel | 3 units of 1 x 5/10, cascode 1 x 0.5/10 (devices in parallel) | 150 | 1.43 | 0.00 | 36.16 |
| series_1u | 1 units of 3 x 5/10, cascode 3 x 0.5/10 (mirror_n as built) | 150 | -0.04 | -0.04 | 1.67 |
| a | 2 units of 3 x 2.5/10, cascode 3 x 0.25/10 | 150 | -0.09 | -0.07 | 1.44 |
| b | 2 units of 3 x 2.5/10, cascode 3 x 0.5/10 | 150 | -0.05 | -0.05 | 1.75 |
| b_1u | 2 units of 3 x 2.5/10, cascode 3 x 1/10 | 150 | -0.03 | -0.03 | 2.30 |
| c3 | 2 units of 3 x 2.5/10, cascode 3 x 2.5/10 (cascode in the lower chain) | 150 | -0.01 | -0.02 | 4.16 |
| c4 | 2 units of 3 x 2.5/10, cascode 4 x 2.5/10 (cascode in the lower chain) | 150 | -0.04 | -0.03 | 3.10 |
| c6 | 2 units of 3 x 2.5/10, cascode 6 x 2.5/10 (cascode in the lower chain) | 150 | -0.11 | -0.05 | 1.88 |
| d_same4 | 2 units of 4 x 2.5/10, cascode 4 x 2.5/10 (cascode in the lower chain) | 200 | -0.07 | -0.04 | 2.18 |
| d_narrow | 2 units of 3 x 2.5/10, cascode 3 x 0.15/10 | 150 | -0.16 | -0.11 | 1.48 |
| d_lower2u | 2 units of 3 x 2/10, cascode 3 x 0.25/10 | 120 | -0.09 | -0.07 | 1.06 |
| d_long | 2 units of 3 x 2.5/10, cascode 6 x 0.25/10 | 150 | -0.32 | -0.18 | 0.17 |

### Node voltages (mV) at 10 nA

XA and XB are the drains of the lower devices under the cascode.

| cell | tt V(IN) | tt V(XA) | tt V(XB) | ss_cold V(IN) | ss_cold V(XA) | ss_cold V(XB) | ff_hot V(IN) | ff_hot V(XA) | ff_hot V(XB) |
|---|---|---|---|---|---|---|---|---|---|
| plain_2x2 | 116 |  |  | 211 |  |  | 28 |  |  |
| parallel | 213 | 61 | 64 | 393 | 143 | 143 | 62 | 9 | 13 |
| series_1u | 374 | 128 | 128 | 533 | 203 | 202 | 201 | 50 | 52 |
| a | 375 | 138 | 139 | 549 | 215 | 214 | 184 | 57 | 59 |
| b | 356 | 138 | 139 | 521 | 215 | 214 | 174 | 57 | 59 |
| b_1u | 333 | 138 | 139 | 495 | 215 | 214 | 155 | 57 | 60 |
| c3 | 296 | 138 | 139 | 458 | 215 | 215 | 120 | 57 | 63 |
| c4 | 306 | 138 | 139 | 466 | 215 | 215 | 130 | 57 | 62 |
| c6 | 320 | 138 | 139 | 478 | 215 | 215 | 145 | 57 | 60 |
| d_same4 | 317 | 148 | 149 | 475 | 223 | 223 | 141 | 66 | 71 |
| d_narrow | 385 | 138 | 139 | 573 | 215 | 214 | 182 | 57 | 59 |
| d_lower2u | 386 | 148 | 148 | 560 | 224 | 224 | 194 | 65 | 68 |
| d_long | 410 | 138 | 139 | 581 | 215 | 214 | 225 | 57 | 58 |

### Mismatch at tt and headroom at ss_cold, 10 nA

The hand sigma is sqrt(2) A_VT / sqrt(area) / (n U_T) with A_VT = 3.9 mV um (sg13g2_lv_nmos_delvto_mm in models/sg13g2_moslv_mismatch.lib) and n U_T from the gate node of the lower devices in the nominal tt run at 10 nA divided and multiplied by 1.25. Mean and sigma (%) are over samples 1 to 30 of mos_tt_mismatch. OUT limit is the lowest OUT voltage, moving down from VDD/2 = 400 mV, up to which the ratio error stays within 5 % at ss_cold.

| cell | area | gate node | n U_T (mV) | hand sigma | mean | sigma | ss_cold V(IN) (mV) | OUT limit (mV) |
|---|---|---|---|---|---|---|---|---|
| plain_2x2 | 4 | V(IN) | 30.6 | 9.01 | 34.41 | 10.82 | 211 | out at VDD/2 |
| parallel | 150 | V(XA) | 27.3 | 1.65 | 1.49 | 1.41 | 393 | 88 |
| series_1u | 150 | V(XA) | 32.8 | 1.37 | 0.11 | 1.51 | 533 | 90 |
| a | 150 | V(XA) | 33.0 | 1.37 | -0.05 | 1.36 | 549 | 94 |
| b | 150 | V(XA) | 33.0 | 1.37 | -0.01 | 1.37 | 521 | 90 |
| b_1u | 150 | V(XA) | 33.0 | 1.37 | 0.01 | 1.37 | 495 | 90 |
| c3 | 150 | V(XA) | 33.0 | 1.37 | 0.03 | 1.37 | 458 | 88 |
| c4 | 150 | V(XA) | 33.0 | 1.37 | -0.14 | 1.16 | 466 | 90 |
| c6 | 150 | V(XA) | 33.0 | 1.37 | 0.03 | 1.24 | 478 | 96 |
| d_same4 | 200 | V(XA) | 33.7 | 1.16 | -0.17 | 0.94 | 475 | 88 |
| d_narrow | 150 | V(XA) | 33.0 | 1.37 | -0.13 | 1.36 | 573 | 98 |
| d_lower2u | 120 | V(XA) | 33.6 | 1.50 | -0.05 | 1.50 | 560 | 96 |
| d_long | 150 | V(XA) | 33.0 | 1.37 | -0.19 | 1.23 | 581 | 104 |

3084 ngspice runs, 0 failed, 4 processes at once, 131 s.
