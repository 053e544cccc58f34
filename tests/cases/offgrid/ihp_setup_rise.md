# Constraint grids of sg13g2_dfrbp_1

Written by `tests/cases/offgrid/make_reports.py` at commit c3f3359: every cell centre and every midpoint on a grid line of the kit's 4 x 4 grid, searched afresh with ngspice. The interpolated values are those of `ihp_4x4.lib` beside this file, the Liberty committed at 4c18313.

## DR-QR: setup_rising rise_constraint

### Final grid, 4 x 4

| point | constrained_pin_transition | related_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|---|
| centre | 0.26748 | 0.26748 | 160.8 | 156.5 | +4.3 |
| centre | 0.26748 | 0.88968 | 98.0 | 108.0 | -10.0 |
| centre | 0.26748 | 1.8852 | 54.0 | 65.0 | -11.0 |
| centre | 0.88968 | 0.26748 | 302.8 | 292.0 | +10.8 |
| centre | 0.88968 | 0.88968 | 228.2 | 231.0 | -2.8 |
| centre | 0.88968 | 1.8852 | 177.8 | 181.0 | -3.2 |
| centre | 1.8852 | 0.26748 | 436.3 | 423.0 | +13.3 |
| centre | 1.8852 | 0.88968 | 349.2 | 350.5 | -1.3 |
| centre | 1.8852 | 1.8852 | 291.2 | 293.0 | -1.8 |
| midpoint of constrained_pin_transition | 0.26748 | 0.0186 | 201.4 | 212.5 | -11.1 |
| midpoint of constrained_pin_transition | 0.26748 | 0.51636 | 120.2 | 133.0 | -12.8 |
| midpoint of constrained_pin_transition | 0.26748 | 1.263 | 75.9 | 89.5 | -13.6 |
| midpoint of constrained_pin_transition | 0.26748 | 2.5074 | 32.2 | 45.5 | -13.3 |
| midpoint of constrained_pin_transition | 0.88968 | 0.0186 | 351.2 | 360.0 | -8.8 |
| midpoint of constrained_pin_transition | 0.88968 | 0.51636 | 254.4 | 261.5 | -7.1 |
| midpoint of constrained_pin_transition | 0.88968 | 1.263 | 201.9 | 208.5 | -6.6 |
| midpoint of constrained_pin_transition | 0.88968 | 2.5074 | 153.7 | 160.0 | -6.3 |
| midpoint of constrained_pin_transition | 1.8852 | 0.0186 | 492.4 | 500.0 | -7.6 |
| midpoint of constrained_pin_transition | 1.8852 | 0.51636 | 380.2 | 387.0 | -6.8 |
| midpoint of constrained_pin_transition | 1.8852 | 1.263 | 318.2 | 324.5 | -6.3 |
| midpoint of constrained_pin_transition | 1.8852 | 2.5074 | 264.2 | 270.0 | -5.8 |
| midpoint of related_pin_transition | 0.0186 | 0.26748 | 83.7 | 67.5 | +16.2 |
| midpoint of related_pin_transition | 0.51636 | 0.26748 | 237.9 | 220.5 | +17.4 |
| midpoint of related_pin_transition | 1.263 | 0.26748 | 367.7 | 348.0 | +19.7 |
| midpoint of related_pin_transition | 2.5074 | 0.26748 | 504.9 | 484.0 | +20.9 |
| midpoint of related_pin_transition | 0.0186 | 0.88968 | 26.2 | 24.0 | +2.2 |
| midpoint of related_pin_transition | 0.51636 | 0.88968 | 169.9 | 166.5 | +3.4 |
| midpoint of related_pin_transition | 1.263 | 0.88968 | 286.4 | 282.0 | +4.4 |
| midpoint of related_pin_transition | 2.5074 | 0.88968 | 411.9 | 406.5 | +5.4 |
| midpoint of related_pin_transition | 0.0186 | 1.8852 | -15.3 | -18.0 | +2.7 |
| midpoint of related_pin_transition | 0.51636 | 1.8852 | 123.4 | 120.5 | +2.9 |
| midpoint of related_pin_transition | 1.263 | 1.8852 | 232.2 | 228.5 | +3.7 |
| midpoint of related_pin_transition | 2.5074 | 1.8852 | 350.2 | 345.5 | +4.7 |

Worst cell centre +13.3 ps at constrained_pin_transition 1.8852, related_pin_transition 0.26748.
Worst midpoint of constrained_pin_transition -13.6 ps at constrained_pin_transition 0.26748, related_pin_transition 1.263.
Worst midpoint of related_pin_transition +20.9 ps at constrained_pin_transition 2.5074, related_pin_transition 0.26748.

## DR-QF: hold_rising rise_constraint

Left out of the Liberty: the 4 x 4 grid is +15.8 ps off at its worst cell centre and +18.3 ps at its worst midpoint on a grid line.

## DF-QF: setup_rising fall_constraint

Left out of the Liberty: the 4 x 4 grid is +12.8 ps off at its worst cell centre and +22.8 ps at its worst midpoint on a grid line.

## DF-QR: hold_rising fall_constraint

Left out of the Liberty: the 4 x 4 grid is +16.8 ps off at its worst cell centre and +20.7 ps at its worst midpoint on a grid line.
