# Checks of the Monte Carlo set-up

Made by `python3 study/mirrors.py -j 4`.

### Monte Carlo varies

Ratio error (%) of samples 1 and 2 at tt and the count of distinct values among samples 1 to 30.

| cell | iin | sample 1 | sample 2 | distinct of 30 | varies |
|---|---|---|---|---|---|
| hvn_c | 200p | -0.358 | 1.320 | 30 | yes |
| hvn_c | 10n | -0.454 | 1.249 | 30 | yes |
| hvp_d | 200p | 1.589 | 1.329 | 30 | yes |
| hvp_d | 10n | 1.491 | 1.233 | 30 | yes |
| a | 10n | -1.073 | 0.465 | 30 | yes |

### hv mismatch section

hvn_c at tt and 200 pA with the lv library on mos_tt_mismatch and the hv library on the section named, two samples each. delvto is the threshold shift that the kit drew for xMA0_0 (mV).

| lv section | hv section | sample | error % | delvto xMA0_0 |
|---|---|---|---|---|
| mos_tt_mismatch | mos_tt_mismatch | 1 | -0.358 | 0.8146 |
| mos_tt_mismatch | mos_tt_mismatch | 2 | 1.320 | 0.7221 |
| mos_tt_mismatch | mos_tt | 1 | 0.047 | 0.0000 |
| mos_tt_mismatch | mos_tt | 2 | 0.047 | 0.0000 |

### Sigma of 30 samples against 200

Sigma (%) of the ratio error at tt over samples 1 to 30, over samples 1 to 200, the mean over 1 to 200, and the lowest and highest sigma of the blocks of 30 samples 1 to 30, 31 to 60, 61 to 90, 91 to 120, 121 to 150, 151 to 180.

| cell | iin | sigma 1 to 30 | sigma 1 to 200 | mean | blocks of 30 |
|---|---|---|---|---|---|
| hvn_c | 200p | 1.49 | 1.47 | 0.04 | 1.11 to 1.81 |
| hvn_c | 10n | 1.45 | 1.43 | -0.01 | 1.08 to 1.75 |
| hvp_b | 200p | 1.29 | 1.49 | 0.09 | 1.27 to 2.00 |
| hvp_b | 10n | 1.28 | 1.48 | 0.00 | 1.27 to 1.99 |
| hvp_d | 200p | 1.20 | 1.38 | 0.08 | 1.18 to 1.85 |
| hvp_d | 10n | 1.19 | 1.37 | -0.00 | 1.17 to 1.84 |
| hvn_f | 200p | 1.87 | 1.56 | 0.15 | 1.35 to 1.87 |
| a | 10n | 1.36 | 1.38 | -0.08 | 1.20 to 1.77 |

### Tolerances of the op

Ratio error (%) at ff_hot with ngspice's default tolerances and with `.option abstol=1e-15 reltol=1e-6 vntol=1e-9`.

| cell | iin | default | tight |
|---|---|---|---|
| hvn_c | 200p | 0.3312 | 0.3312 |
| hvp_d | 200p | 0.7343 | 0.7343 |
| a | 10n | 1.4426 | 1.4426 |

3084 ngspice runs, 0 failed, 4 processes at once, 131 s.
