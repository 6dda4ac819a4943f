# Coupling into a Metal3 route, 2D field solve

Made by `python3 study/shield_field.py` from the kit's libs.tech/parasitics/itf/sg13g2_typ.itf (er 4.1).
Metal2 2.40 to 2.89 um, Metal3 3.43 to 3.92 um, Metal4 4.46 to 4.95 um above the substrate. Grid 10 nm; aggressor 0.3 um wide.

| Case | Route width | Space | Shield width | Aggressor gap | Coupling | Iterations |
|---|---|---|---|---|---|---|
| test cell, no shields | 0.3 um | 0.24 um | none | 0.24 um | 36.3 aF/um | 5400 |
| least shield | 0.3 um | 0.21 um | 0.29 um | 0.21 um | 1.65 aF/um | 4000 |
| test cell | 0.3 um | 0.24 um | 0.6 um | 0.24 um | 0.234 aF/um | 3400 |
| wide shield | 0.3 um | 0.24 um | 1 um | 0.24 um | 0.0227 aF/um | 2800 |

4 solves in 84 s.
