# Constraint grids of sg13g2_dfrbp_1

Simulated values of every cell centre of the kit's 4 x 4 grid, as `reports/ihp/constraint_midpoints.md` gives them at commit 3107c2a. The interpolated values are those of `ihp_4x4.lib` beside this file, the Liberty committed at 4c18313.

## DR-QR: setup_rising rise_constraint

### Final grid, 4 x 4

| constrained_pin_transition | related_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|
| 0.26748 | 0.26748 | 160.8 | 156.1 | +4.7 |
| 0.26748 | 0.88968 | 98.0 | 108.0 | -10.0 |
| 0.26748 | 1.8852 | 54.0 | 64.9 | -10.9 |
| 0.88968 | 0.26748 | 302.8 | 291.9 | +10.9 |
| 0.88968 | 0.88968 | 228.2 | 230.7 | -2.5 |
| 0.88968 | 1.8852 | 177.8 | 180.9 | -3.1 |
| 1.8852 | 0.26748 | 436.3 | 423.2 | +13.1 |
| 1.8852 | 0.88968 | 349.2 | 350.4 | -1.2 |
| 1.8852 | 1.8852 | 291.2 | 292.8 | -1.6 |

Worst cell centre +13.1 ps at constrained_pin_transition 1.8852, related_pin_transition 0.26748.

## DR-QF: hold_rising rise_constraint

### Final grid, 4 x 4

| constrained_pin_transition | related_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|
| 0.26748 | 0.26748 | -81.1 | -93.2 | +12.1 |
| 0.26748 | 0.88968 | -49.3 | -63.3 | +14.0 |
| 0.26748 | 1.8852 | -16.8 | -30.2 | +13.4 |
| 0.88968 | 0.26748 | -179.8 | -192.5 | +12.7 |
| 0.88968 | 0.88968 | -161.7 | -167.5 | +5.8 |
| 0.88968 | 1.8852 | -130.3 | -135.3 | +5.0 |
| 1.8852 | 0.26748 | -252.7 | -269.3 | +16.6 |
| 1.8852 | 0.88968 | -255.6 | -262.8 | +7.2 |
| 1.8852 | 1.8852 | -228.1 | -232.9 | +4.8 |

Worst cell centre +16.6 ps at constrained_pin_transition 1.8852, related_pin_transition 0.26748.

## DF-QF: setup_rising fall_constraint

### Final grid, 4 x 4

| constrained_pin_transition | related_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|
| 0.26748 | 0.26748 | 145.8 | 138.6 | +7.2 |
| 0.26748 | 0.88968 | 42.3 | 47.3 | -5.0 |
| 0.26748 | 1.8852 | -39.3 | -33.9 | -5.4 |
| 0.88968 | 0.26748 | 313.4 | 303.9 | +9.5 |
| 0.88968 | 0.88968 | 210.4 | 214.1 | -3.7 |
| 0.88968 | 1.8852 | 127.4 | 131.7 | -4.3 |
| 1.8852 | 0.26748 | 476.3 | 463.4 | +12.9 |
| 1.8852 | 0.88968 | 374.4 | 377.8 | -3.4 |
| 1.8852 | 1.8852 | 293.7 | 297.7 | -4.0 |

Worst cell centre +12.9 ps at constrained_pin_transition 1.8852, related_pin_transition 0.26748.

## DF-QR: hold_rising fall_constraint

### Final grid, 4 x 4

| constrained_pin_transition | related_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|
| 0.26748 | 0.26748 | -45.0 | -50.4 | +5.4 |
| 0.26748 | 0.88968 | 31.3 | 20.3 | +11.0 |
| 0.26748 | 1.8852 | 98.4 | 87.8 | +10.6 |
| 0.88968 | 0.26748 | -168.2 | -174.6 | +6.4 |
| 0.88968 | 0.88968 | -110.5 | -115.6 | +5.1 |
| 0.88968 | 1.8852 | -47.5 | -52.9 | +5.4 |
| 1.8852 | 0.26748 | -268.7 | -286.2 | +17.5 |
| 1.8852 | 0.88968 | -241.1 | -247.9 | +6.8 |
| 1.8852 | 1.8852 | -188.1 | -194.6 | +6.5 |

Worst cell centre +17.5 ps at constrained_pin_transition 1.8852, related_pin_transition 0.26748.
