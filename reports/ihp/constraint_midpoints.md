# Constraint grids of sg13g2_dfrbp_1

Made by `ocflop --build build/refine2-ihp midpoints --kit ihp-sg13g2 --jobs 5 --report reports/ihp/constraint_midpoints.md --write-kit` at commit da576fc on 2026-12-21.

Each round bisects the centre of every new cell of a table and compares it with what STA reads there, bilinear interpolation of the cell's corners. Where a centre lies more than 2 ps off, the four midpoints of the cell's edges are bisected too, and the interval whose split alone brings the centre nearer to interpolation gains its midpoint, up to 9 points an axis. The next round checks the new cells. When both axes are full, an added point whose two cells merge within 2 ps makes room for the wanted one, at most 4 times a table. The kit's own points come from the same deck as in `ocflop char`, every other entry from a search bracketed by interpolation. Times are in ps and slews in ns. The difference is the interpolated value less the simulated one.

## DR-QR: setup_rising rise_constraint

### Round 1, 4 x 4

constrained_pin_transition: 0.0186, 0.51636, 1.263, 2.5074

related_pin_transition: 0.0186, 0.51636, 1.263, 2.5074

Worst cell centre +13.1 ps at constrained_pin_transition 1.8852, related_pin_transition 0.26748. 7 of 9 centres lie more than 2 ps from interpolation.

| constrained_pin_transition | related_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|
| 0.26748 | 0.26748 | 161.0 | 156.5 | +4.5 |
| 0.26748 | 0.88968 | 98.2 | 108.0 | -9.8 |
| 0.26748 | 1.8852 | 54.0 | 65.0 | -11.0 |
| 0.88968 | 0.26748 | 302.9 | 292.0 | +10.9 |
| 0.88968 | 0.88968 | 228.2 | 231.0 | -2.8 |
| 0.88968 | 1.8852 | 177.9 | 181.0 | -3.1 |
| 1.8852 | 0.26748 | 436.1 | 423.0 | +13.1 |

Added: constrained_pin_transition 0.26748, 0.88968; related_pin_transition 0.26748.

### Round 2, 6 x 5

constrained_pin_transition: 0.0186, 0.26748, 0.51636, 0.88968, 1.263, 2.5074

related_pin_transition: 0.0186, 0.26748, 0.51636, 1.263, 2.5074

Worst cell centre +8.5 ps at constrained_pin_transition 1.07634, related_pin_transition 0.14304. 8 of 20 centres lie more than 2 ps from interpolation.

| constrained_pin_transition | related_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|
| 0.14304 | 0.14304 | 139.2 | 131.0 | +8.2 |
| 0.39192 | 0.14304 | 218.0 | 210.5 | +7.5 |
| 0.70302 | 0.14304 | 288.8 | 281.0 | +7.8 |
| 1.07634 | 0.14304 | 355.0 | 346.5 | +8.5 |
| 1.07634 | 0.88968 | 260.8 | 257.5 | +3.2 |
| 1.07634 | 1.8852 | 208.4 | 206.0 | +2.4 |
| 1.8852 | 0.14304 | 454.1 | 451.0 | +3.1 |
| 1.8852 | 0.39192 | 398.0 | 403.0 | -5.0 |

Added: constrained_pin_transition 1.8852; related_pin_transition 0.14304, 0.88968, 1.8852.

### Round 3, 7 x 8

constrained_pin_transition: 0.0186, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074

related_pin_transition: 0.0186, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074

Worst cell centre +3.2 ps at constrained_pin_transition 0.14304, related_pin_transition 0.08082. 9 of 42 centres lie more than 2 ps from interpolation.

| constrained_pin_transition | related_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|
| 0.14304 | 0.08082 | 147.7 | 144.5 | +3.2 |
| 0.14304 | 0.70302 | 78.0 | 80.5 | -2.5 |
| 0.14304 | 1.07634 | 56.9 | 60.0 | -3.1 |
| 0.14304 | 1.5741 | 35.6 | 38.5 | -2.9 |
| 0.14304 | 2.1963 | 14.0 | 17.0 | -3.0 |
| 0.39192 | 0.08082 | 227.8 | 225.5 | +2.2 |
| 0.39192 | 2.1963 | 82.9 | 85.0 | -2.1 |
| 1.07634 | 0.08082 | 367.4 | 364.5 | +2.9 |
| 2.1963 | 0.08082 | 507.2 | 504.5 | +2.8 |

Added: constrained_pin_transition 0.14304, 0.39192; related_pin_transition 0.08082.

### Round 4, 9 x 9

constrained_pin_transition: 0.0186, 0.14304, 0.26748, 0.39192, 0.51636, 0.88968, 1.263, 1.8852, 2.5074

related_pin_transition: 0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074

Worst cell centre -2.1 ps at constrained_pin_transition 0.70302, related_pin_transition 0.11193. 1 of 64 centres lie more than 2 ps from interpolation.

| constrained_pin_transition | related_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|
| 0.70302 | 0.11193 | 286.9 | 289.0 | -2.1 |

Left out of the Liberty: worst cell centre -2.1 ps with 9 x 9 points, the most an axis may hold is 9, and no added point could make room.

## DR-QF: hold_rising rise_constraint

### Round 1, 4 x 4

constrained_pin_transition: 0.0186, 0.51636, 1.263, 2.5074

related_pin_transition: 0.0186, 0.51636, 1.263, 2.5074

Worst cell centre +15.8 ps at constrained_pin_transition 1.8852, related_pin_transition 0.26748. 9 of 9 centres lie more than 2 ps from interpolation.

| constrained_pin_transition | related_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|
| 0.26748 | 0.26748 | -80.9 | -93.0 | +12.1 |
| 0.26748 | 0.88968 | -49.1 | -63.0 | +13.9 |
| 0.26748 | 1.8852 | -16.9 | -30.0 | +13.1 |
| 0.88968 | 0.26748 | -179.8 | -192.0 | +12.2 |
| 0.88968 | 0.88968 | -161.6 | -167.0 | +5.4 |
| 0.88968 | 1.8852 | -130.2 | -135.0 | +4.8 |
| 1.8852 | 0.26748 | -252.8 | -268.5 | +15.8 |
| 1.8852 | 0.88968 | -255.6 | -262.0 | +6.4 |
| 1.8852 | 1.8852 | -228.0 | -232.5 | +4.5 |

Added: constrained_pin_transition 0.26748, 0.88968, 1.8852; related_pin_transition 0.26748.

### Round 2, 7 x 5

constrained_pin_transition: 0.0186, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074

related_pin_transition: 0.0186, 0.26748, 0.51636, 1.263, 2.5074

Worst cell centre -5.4 ps at constrained_pin_transition 2.1963, related_pin_transition 0.14304. 11 of 24 centres lie more than 2 ps from interpolation.

| constrained_pin_transition | related_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|
| 0.14304 | 0.39192 | -46.2 | -50.5 | +4.2 |
| 0.14304 | 0.88968 | -24.2 | -27.0 | +2.8 |
| 0.14304 | 1.8852 | 8.5 | 6.0 | +2.5 |
| 0.39192 | 0.39192 | -110.8 | -113.0 | +2.2 |
| 0.70302 | 0.39192 | -161.2 | -163.5 | +2.2 |
| 1.07634 | 0.39192 | -206.1 | -208.5 | +2.4 |
| 1.5741 | 0.14304 | -238.4 | -235.0 | -3.4 |
| 1.5741 | 0.39192 | -247.9 | -252.5 | +4.6 |
| 2.1963 | 0.14304 | -267.9 | -262.5 | -5.4 |
| 2.1963 | 0.39192 | -287.1 | -292.5 | +5.4 |
| 2.1963 | 0.88968 | -281.9 | -284.5 | +2.6 |

Added: constrained_pin_transition 0.14304, 2.1963; related_pin_transition 0.14304, 0.39192.

### Round 3, 9 x 7

constrained_pin_transition: 0.0186, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.1963, 2.5074

related_pin_transition: 0.0186, 0.14304, 0.26748, 0.39192, 0.51636, 1.263, 2.5074

Worst cell centre -6.1 ps at constrained_pin_transition 2.04075, related_pin_transition 0.08082. 15 of 48 centres lie more than 2 ps from interpolation.

| constrained_pin_transition | related_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|
| 0.08082 | 0.08082 | -54.8 | -52.5 | -2.2 |
| 0.39192 | 0.20526 | -120.8 | -123.0 | +2.2 |
| 0.70302 | 0.08082 | -169.6 | -166.5 | -3.1 |
| 0.70302 | 0.20526 | -167.4 | -171.0 | +3.6 |
| 0.70302 | 0.3297 | -164.1 | -166.5 | +2.4 |
| 0.70302 | 0.45414 | -158.6 | -161.0 | +2.4 |
| 1.07634 | 0.08082 | -202.2 | -197.0 | -5.2 |
| 1.07634 | 0.20526 | -206.4 | -210.0 | +3.6 |
| 1.5741 | 0.08082 | -231.1 | -226.0 | -5.1 |
| 1.5741 | 0.20526 | -240.8 | -244.5 | +3.7 |
| 1.5741 | 0.3297 | -249.2 | -252.5 | +3.2 |
| 1.5741 | 0.45414 | -249.1 | -251.5 | +2.4 |
| 2.04075 | 0.08082 | -252.6 | -246.5 | -6.1 |
| 2.04075 | 0.3297 | -279.8 | -282.0 | +2.2 |
| 2.35185 | 0.08082 | -263.5 | -257.5 | -6.0 |

Added: constrained_pin_transition none; related_pin_transition 0.08082, 0.20526.

### Round 4, 9 x 9

constrained_pin_transition: 0.0186, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.1963, 2.5074

related_pin_transition: 0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 1.263, 2.5074

Worst cell centre +3.2 ps at constrained_pin_transition 0.70302, related_pin_transition 0.17415. 12 of 64 centres lie more than 2 ps from interpolation.

| constrained_pin_transition | related_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|
| 0.39192 | 0.11193 | -125.1 | -128.0 | +2.9 |
| 0.39192 | 0.17415 | -122.5 | -125.0 | +2.5 |
| 0.39192 | 0.23637 | -119.0 | -121.5 | +2.5 |
| 0.70302 | 0.11193 | -166.2 | -168.5 | +2.2 |
| 0.70302 | 0.17415 | -168.2 | -171.5 | +3.2 |
| 0.70302 | 0.23637 | -167.6 | -170.0 | +2.4 |
| 0.70302 | 0.3297 | -164.1 | -166.5 | +2.4 |
| 0.70302 | 0.45414 | -158.6 | -161.0 | +2.4 |
| 1.5741 | 0.23637 | -245.2 | -247.5 | +2.3 |
| 1.5741 | 0.3297 | -249.2 | -252.5 | +3.2 |
| 1.5741 | 0.45414 | -249.1 | -251.5 | +2.4 |
| 2.04075 | 0.3297 | -279.8 | -282.0 | +2.2 |

Left out of the Liberty: worst cell centre +3.2 ps with 9 x 9 points, the most an axis may hold is 9, and no added point could make room.

## DF-QF: setup_rising fall_constraint

### Round 1, 4 x 4

constrained_pin_transition: 0.0186, 0.51636, 1.263, 2.5074

related_pin_transition: 0.0186, 0.51636, 1.263, 2.5074

Worst cell centre +12.9 ps at constrained_pin_transition 1.8852, related_pin_transition 0.26748. 9 of 9 centres lie more than 2 ps from interpolation.

| constrained_pin_transition | related_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|
| 0.26748 | 0.26748 | 145.9 | 138.5 | +7.4 |
| 0.26748 | 0.88968 | 42.5 | 47.5 | -5.0 |
| 0.26748 | 1.8852 | -39.4 | -33.5 | -5.9 |
| 0.88968 | 0.26748 | 313.4 | 304.0 | +9.4 |
| 0.88968 | 0.88968 | 210.5 | 214.5 | -4.0 |
| 0.88968 | 1.8852 | 127.5 | 131.5 | -4.0 |
| 1.8852 | 0.26748 | 476.4 | 463.5 | +12.9 |
| 1.8852 | 0.88968 | 374.5 | 378.0 | -3.5 |
| 1.8852 | 1.8852 | 293.8 | 298.0 | -4.2 |

Added: constrained_pin_transition 0.26748, 0.88968, 1.8852; related_pin_transition 0.26748.

### Round 2, 7 x 5

constrained_pin_transition: 0.0186, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074

related_pin_transition: 0.0186, 0.26748, 0.51636, 1.263, 2.5074

Worst cell centre +9.4 ps at constrained_pin_transition 2.1963, related_pin_transition 0.14304. 15 of 24 centres lie more than 2 ps from interpolation.

| constrained_pin_transition | related_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|
| 0.14304 | 0.14304 | 128.8 | 121.5 | +7.2 |
| 0.14304 | 0.88968 | 3.1 | 0.5 | +2.6 |
| 0.39192 | 0.14304 | 218.5 | 212.5 | +6.0 |
| 0.39192 | 0.88968 | 92.4 | 89.5 | +2.9 |
| 0.39192 | 1.8852 | 9.5 | 7.5 | +2.0 |
| 0.70302 | 0.14304 | 300.9 | 295.0 | +5.9 |
| 0.70302 | 0.88968 | 175.8 | 173.5 | +2.2 |
| 1.07634 | 0.14304 | 378.4 | 370.5 | +7.9 |
| 1.07634 | 0.88968 | 254.5 | 251.0 | +3.5 |
| 1.07634 | 1.8852 | 171.5 | 168.5 | +3.0 |
| 1.5741 | 0.14304 | 458.8 | 451.0 | +7.8 |
| 1.5741 | 0.88968 | 336.0 | 333.5 | +2.5 |
| 2.1963 | 0.14304 | 543.4 | 534.0 | +9.4 |
| 2.1963 | 0.88968 | 421.2 | 418.0 | +3.2 |
| 2.1963 | 1.8852 | 341.4 | 339.0 | +2.4 |

Added: constrained_pin_transition none; related_pin_transition 0.14304, 0.88968, 1.8852.

### Round 3, 7 x 8

constrained_pin_transition: 0.0186, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074

related_pin_transition: 0.0186, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074

Worst cell centre -2.2 ps at constrained_pin_transition 0.14304, related_pin_transition 2.1963. 3 of 42 centres lie more than 2 ps from interpolation.

| constrained_pin_transition | related_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|
| 0.14304 | 2.1963 | -100.8 | -98.5 | -2.2 |
| 0.70302 | 1.07634 | 152.4 | 154.5 | -2.1 |
| 0.70302 | 2.1963 | 68.8 | 71.0 | -2.2 |

Added: constrained_pin_transition 0.14304, 0.70302; related_pin_transition none.

### Round 4, 9 x 8

constrained_pin_transition: 0.0186, 0.14304, 0.26748, 0.51636, 0.70302, 0.88968, 1.263, 1.8852, 2.5074

related_pin_transition: 0.0186, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074

Worst cell centre +3.0 ps at constrained_pin_transition 0.08082, related_pin_transition 0.08082. 3 of 56 centres lie more than 2 ps from interpolation.

| constrained_pin_transition | related_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|
| 0.08082 | 0.08082 | 120.5 | 117.5 | +3.0 |
| 0.20526 | 0.08082 | 171.2 | 169.0 | +2.2 |
| 0.79635 | 0.08082 | 339.6 | 337.0 | +2.6 |

Added: constrained_pin_transition none; related_pin_transition 0.08082.

### Round 5, 9 x 9

constrained_pin_transition: 0.0186, 0.14304, 0.26748, 0.51636, 0.70302, 0.88968, 1.263, 1.8852, 2.5074

related_pin_transition: 0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074

Worst cell centre -2.6 ps at constrained_pin_transition 0.39192, related_pin_transition 0.04971. 1 of 64 centres lie more than 2 ps from interpolation.

| constrained_pin_transition | related_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|
| 0.39192 | 0.04971 | 245.4 | 248.0 | -2.6 |

Left out of the Liberty: worst cell centre -2.6 ps with 9 x 9 points, the most an axis may hold is 9, and no added point could make room.

## DF-QR: hold_rising fall_constraint

### Round 1, 4 x 4

constrained_pin_transition: 0.0186, 0.51636, 1.263, 2.5074

related_pin_transition: 0.0186, 0.51636, 1.263, 2.5074

Worst cell centre +16.8 ps at constrained_pin_transition 1.8852, related_pin_transition 0.26748. 9 of 9 centres lie more than 2 ps from interpolation.

| constrained_pin_transition | related_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|
| 0.26748 | 0.26748 | -45.0 | -50.0 | +5.0 |
| 0.26748 | 0.88968 | 31.4 | 20.5 | +10.9 |
| 0.26748 | 1.8852 | 98.4 | 88.0 | +10.4 |
| 0.88968 | 0.26748 | -168.2 | -174.0 | +5.8 |
| 0.88968 | 0.88968 | -110.5 | -115.0 | +4.5 |
| 0.88968 | 1.8852 | -47.5 | -52.5 | +5.0 |
| 1.8852 | 0.26748 | -268.8 | -285.5 | +16.8 |
| 1.8852 | 0.88968 | -241.2 | -247.0 | +5.7 |
| 1.8852 | 1.8852 | -188.1 | -193.5 | +5.4 |

Added: constrained_pin_transition 0.26748, 0.88968, 1.8852; related_pin_transition 0.26748.

### Round 2, 7 x 5

constrained_pin_transition: 0.0186, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074

related_pin_transition: 0.0186, 0.26748, 0.51636, 1.263, 2.5074

Worst cell centre +8.6 ps at constrained_pin_transition 2.1963, related_pin_transition 0.14304. 5 of 24 centres lie more than 2 ps from interpolation.

| constrained_pin_transition | related_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|
| 0.14304 | 0.39192 | 13.5 | 10.5 | +3.0 |
| 0.70302 | 0.14304 | -161.4 | -163.5 | +2.1 |
| 1.07634 | 0.14304 | -209.1 | -213.5 | +4.4 |
| 1.5741 | 0.14304 | -255.8 | -263.0 | +7.2 |
| 2.1963 | 0.14304 | -302.9 | -311.5 | +8.6 |

Added: constrained_pin_transition 0.14304, 0.70302; related_pin_transition 0.14304.

### Round 3, 9 x 6

constrained_pin_transition: 0.0186, 0.14304, 0.26748, 0.51636, 0.70302, 0.88968, 1.263, 1.8852, 2.5074

related_pin_transition: 0.0186, 0.14304, 0.26748, 0.51636, 1.263, 2.5074

Worst cell centre -3.5 ps at constrained_pin_transition 0.08082, related_pin_transition 0.88968. 10 of 40 centres lie more than 2 ps from interpolation.

| constrained_pin_transition | related_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|
| 0.08082 | 0.88968 | 84.5 | 88.0 | -3.5 |
| 0.08082 | 1.8852 | 152.2 | 154.5 | -2.2 |
| 0.20526 | 0.88968 | 37.8 | 40.5 | -2.7 |
| 0.20526 | 1.8852 | 105.9 | 108.0 | -2.1 |
| 0.60969 | 0.88968 | -66.1 | -63.5 | -2.6 |
| 0.60969 | 1.8852 | -0.5 | 1.5 | -2.0 |
| 0.79635 | 0.88968 | -101.5 | -99.0 | -2.5 |
| 1.5741 | 0.08082 | -259.4 | -262.0 | +2.6 |
| 1.5741 | 0.20526 | -257.6 | -260.5 | +2.9 |
| 2.1963 | 0.20526 | -310.5 | -313.0 | +2.5 |

Added: constrained_pin_transition none; related_pin_transition 0.08082, 0.20526, 0.88968.

### Round 4, 9 x 9

constrained_pin_transition: 0.0186, 0.14304, 0.26748, 0.51636, 0.70302, 0.88968, 1.263, 1.8852, 2.5074

related_pin_transition: 0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.51636, 0.88968, 1.263, 2.5074

Worst cell centre +2.8 ps at constrained_pin_transition 0.39192, related_pin_transition 0.04971. 11 of 64 centres lie more than 2 ps from interpolation.

| constrained_pin_transition | related_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|
| 0.08082 | 1.8852 | 152.2 | 154.5 | -2.2 |
| 0.20526 | 1.8852 | 105.9 | 108.0 | -2.1 |
| 0.39192 | 0.04971 | -125.8 | -128.5 | +2.8 |
| 0.39192 | 0.11193 | -110.2 | -112.5 | +2.2 |
| 0.39192 | 0.17415 | -96.8 | -99.0 | +2.2 |
| 0.39192 | 0.23637 | -85.2 | -88.0 | +2.8 |
| 0.39192 | 1.07634 | 2.5 | 0.5 | +2.0 |
| 0.60969 | 1.8852 | -0.5 | 1.5 | -2.0 |
| 1.5741 | 0.11193 | -260.6 | -263.0 | +2.4 |
| 1.5741 | 0.17415 | -259.9 | -262.0 | +2.1 |
| 1.5741 | 0.23637 | -256.2 | -258.5 | +2.2 |

Left out of the Liberty: worst cell centre +2.8 ps with 9 x 9 points, the most an axis may hold is 9, and no added point could make room.
