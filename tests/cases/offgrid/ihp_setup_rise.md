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

Left out of the Liberty: the 4 x 4 grid is +16.6 ps off at its worst cell centre.

## DF-QF: setup_rising fall_constraint

Left out of the Liberty: the 4 x 4 grid is +12.9 ps off at its worst cell centre.

## DF-QR: hold_rising fall_constraint

Left out of the Liberty: the 4 x 4 grid is +17.5 ps off at its worst cell centre.
