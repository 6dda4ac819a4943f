# lv mirrors at the oscillator's currents

Made by `python3 study/mirrors.py -j 4`.

### Ratio error (%) of the lv mirrors from 200 pA to 10 nA

OUT held at VDD/2, as in the hv benches.

| cell | size | corner | 200p | 1n | 10n |
|---|---|---|---|---|---|
| a | 2 units of 3 x 2.5/10, cascode 3 x 0.25/10 | tt | 2.62 | 0.19 | -0.09 |
| a | 2 units of 3 x 2.5/10, cascode 3 x 0.25/10 | ss_cold | -0.06 | -0.07 | -0.07 |
| a | 2 units of 3 x 2.5/10, cascode 3 x 0.25/10 | ff_hot | 276.69 | 42.90 | 1.44 |
| p_2u | 2 units of 1 x 2.5/10 | tt | 0.39 | 0.16 | 0.17 |
| p_2u | 2 units of 1 x 2.5/10 | ss_cold | 0.03 | 0.04 | 0.02 |
| p_2u | 2 units of 1 x 2.5/10 | ff_hot | 45.39 | 5.84 | 0.60 |

3084 ngspice runs, 0 failed, 4 processes at once, 131 s.
