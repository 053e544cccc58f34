# Constraint midpoints of sg13g2_dfrbp_1

Made by `ocflop --build build/mid-ihpb midpoints --kit ihp-sg13g2 --data data/ihp/typ_1p20V_25C.csv.gz --cases DR-QR DF-QF DR-QF DF-QR --jobs 4 --report reports/ihp/constraint_midpoints.md` at commit 3107c2a on 2026-12-20 from `data/ihp/typ_1p20V_25C.csv.gz`.

Each row is the centre of one cell of the table. The interpolated value is what STA reads between the four grid entries (bilinear), the simulated one is a fresh bisection at that point with the same criterion. Times in ps, slews in ns.

## DR-QR: setup_rising rise_constraint

| constrained_pin_transition | related_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|
| 0.26748 | 0.26748 | 160.8 | 156.1 | +4.7 |
| 0.26748 | 0.88968 | 98.0 | 108.0 | -10.0 |
| 0.26748 | 1.8852 | 53.9 | 64.9 | -10.9 |
| 0.88968 | 0.26748 | 302.8 | 291.9 | +10.9 |
| 0.88968 | 0.88968 | 228.2 | 230.7 | -2.5 |
| 0.88968 | 1.8852 | 177.8 | 180.9 | -3.1 |
| 1.8852 | 0.26748 | 436.3 | 423.2 | +13.1 |
| 1.8852 | 0.88968 | 349.2 | 350.4 | -1.3 |
| 1.8852 | 1.8852 | 291.2 | 292.8 | -1.6 |

Largest difference 13.1 ps.

## DF-QF: setup_rising fall_constraint

| constrained_pin_transition | related_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|
| 0.26748 | 0.26748 | 145.8 | 138.6 | +7.2 |
| 0.26748 | 0.88968 | 42.3 | 47.3 | -5.0 |
| 0.26748 | 1.8852 | -39.5 | -33.9 | -5.6 |
| 0.88968 | 0.26748 | 313.3 | 303.9 | +9.4 |
| 0.88968 | 0.88968 | 210.4 | 214.1 | -3.7 |
| 0.88968 | 1.8852 | 127.3 | 131.7 | -4.4 |
| 1.8852 | 0.26748 | 476.2 | 463.4 | +12.8 |
| 1.8852 | 0.88968 | 374.4 | 377.8 | -3.4 |
| 1.8852 | 1.8852 | 293.6 | 297.7 | -4.1 |

Largest difference 12.8 ps.

## DR-QF: hold_rising rise_constraint

| constrained_pin_transition | related_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|
| 0.26748 | 0.26748 | -81.3 | -93.2 | +11.9 |
| 0.26748 | 0.88968 | -49.6 | -63.3 | +13.8 |
| 0.26748 | 1.8852 | -17.1 | -30.2 | +13.1 |
| 0.88968 | 0.26748 | -180.3 | -192.5 | +12.2 |
| 0.88968 | 0.88968 | -162.1 | -167.5 | +5.3 |
| 0.88968 | 1.8852 | -130.7 | -135.3 | +4.7 |
| 1.8852 | 0.26748 | -253.4 | -269.3 | +15.9 |
| 1.8852 | 0.88968 | -256.2 | -262.8 | +6.6 |
| 1.8852 | 1.8852 | -228.6 | -232.9 | +4.4 |

Largest difference 15.9 ps.

## DF-QR: hold_rising fall_constraint

| constrained_pin_transition | related_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|
| 0.26748 | 0.26748 | -45.1 | -50.4 | +5.3 |
| 0.26748 | 0.88968 | 31.2 | 20.3 | +10.9 |
| 0.26748 | 1.8852 | 98.2 | 87.8 | +10.3 |
| 0.88968 | 0.26748 | -168.6 | -174.6 | +5.9 |
| 0.88968 | 0.88968 | -110.9 | -115.6 | +4.7 |
| 0.88968 | 1.8852 | -47.9 | -52.9 | +5.0 |
| 1.8852 | 0.26748 | -269.3 | -286.2 | +16.9 |
| 1.8852 | 0.88968 | -242.0 | -247.9 | +5.9 |
| 1.8852 | 1.8852 | -188.9 | -194.6 | +5.6 |

Largest difference 16.9 ps.
