# Constraint grids of sg13g2_dfrbp_1

Made by `ocflop --build build/refine3-ihp midpoints --kit ihp-sg13g2 --jobs 3 --report reports/ihp/constraint_midpoints.md --write-kit` at commit d06b882 on 2026-12-21.

Each round bisects every cell centre of a table and the midpoint of every interval on every grid line, and compares each with what STA reads there, bilinear interpolation of the grid. A point "midpoint of X" halves an interval of the slew X on a grid line of the other slew. Where a midpoint lies more than 2 ps off, its interval gains that midpoint. Where a centre lies more than 2 ps off while its four edge midpoints pass, the axis whose two edge midpoints lie further off on average gains the midpoint of the cell's interval, or the other axis when that one holds 9 points, the most an axis may hold. The next round judges the new grid. When no axis can take a wanted point, an added point whose two intervals merge within 2 ps at the merged centres and midpoints makes room for it, at most 4 times a table. The kit's own points come from the same deck as in `ocflop char`, every other entry from a search bracketed by interpolation. Times are in ps and slews in ns. The difference is the interpolated value less the simulated one.

## DR-QR: setup_rising rise_constraint

### Round 1, 4 x 4

constrained_pin_transition: 0.0186, 0.51636, 1.263, 2.5074

related_pin_transition: 0.0186, 0.51636, 1.263, 2.5074

Worst cell centre +13.1 ps at constrained_pin_transition 1.8852, related_pin_transition 0.26748.
Worst midpoint of constrained_pin_transition -13.5 ps at constrained_pin_transition 0.26748, related_pin_transition 1.263.
Worst midpoint of related_pin_transition +20.8 ps at constrained_pin_transition 2.5074, related_pin_transition 0.26748.

7 of 9 centres and 24 of 24 midpoints on grid lines lie more than 2 ps from interpolation.

| point | constrained_pin_transition | related_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|---|
| centre | 0.26748 | 0.26748 | 161.0 | 156.5 | +4.5 |
| centre | 0.26748 | 0.88968 | 98.2 | 108.0 | -9.8 |
| centre | 0.26748 | 1.8852 | 54.0 | 65.0 | -11.0 |
| centre | 0.88968 | 0.26748 | 302.9 | 292.0 | +10.9 |
| centre | 0.88968 | 0.88968 | 228.2 | 231.0 | -2.8 |
| centre | 0.88968 | 1.8852 | 177.9 | 181.0 | -3.1 |
| centre | 1.8852 | 0.26748 | 436.1 | 423.0 | +13.1 |
| midpoint of constrained_pin_transition | 0.26748 | 0.0186 | 201.5 | 212.5 | -11.0 |
| midpoint of constrained_pin_transition | 0.26748 | 0.51636 | 120.5 | 133.0 | -12.5 |
| midpoint of constrained_pin_transition | 0.26748 | 1.263 | 76.0 | 89.5 | -13.5 |
| midpoint of constrained_pin_transition | 0.26748 | 2.5074 | 32.0 | 45.5 | -13.5 |
| midpoint of constrained_pin_transition | 0.88968 | 0.0186 | 351.2 | 360.0 | -8.8 |
| midpoint of constrained_pin_transition | 0.88968 | 0.51636 | 254.5 | 261.5 | -7.0 |
| midpoint of constrained_pin_transition | 0.88968 | 1.263 | 202.0 | 208.5 | -6.5 |
| midpoint of constrained_pin_transition | 0.88968 | 2.5074 | 153.8 | 160.0 | -6.2 |
| midpoint of constrained_pin_transition | 1.8852 | 0.0186 | 492.2 | 500.0 | -7.8 |
| midpoint of constrained_pin_transition | 1.8852 | 0.51636 | 380.0 | 387.0 | -7.0 |
| midpoint of constrained_pin_transition | 1.8852 | 1.263 | 318.5 | 324.5 | -6.0 |
| midpoint of constrained_pin_transition | 1.8852 | 2.5074 | 264.5 | 270.0 | -5.5 |
| midpoint of related_pin_transition | 0.0186 | 0.26748 | 83.8 | 67.5 | +16.2 |
| midpoint of related_pin_transition | 0.51636 | 0.26748 | 238.2 | 220.5 | +17.8 |
| midpoint of related_pin_transition | 1.263 | 0.26748 | 367.5 | 348.0 | +19.5 |
| midpoint of related_pin_transition | 2.5074 | 0.26748 | 504.8 | 484.0 | +20.8 |
| midpoint of related_pin_transition | 0.0186 | 0.88968 | 26.5 | 24.0 | +2.5 |
| midpoint of related_pin_transition | 0.51636 | 0.88968 | 170.0 | 166.5 | +3.5 |
| midpoint of related_pin_transition | 1.263 | 0.88968 | 286.5 | 282.0 | +4.5 |
| midpoint of related_pin_transition | 2.5074 | 0.88968 | 412.0 | 406.5 | +5.5 |
| midpoint of related_pin_transition | 0.0186 | 1.8852 | -15.2 | -18.0 | +2.8 |
| midpoint of related_pin_transition | 0.51636 | 1.8852 | 123.2 | 120.5 | +2.8 |
| midpoint of related_pin_transition | 1.263 | 1.8852 | 232.5 | 228.5 | +4.0 |
| midpoint of related_pin_transition | 2.5074 | 1.8852 | 350.5 | 345.5 | +5.0 |

Added: constrained_pin_transition 0.26748, 0.88968, 1.8852; related_pin_transition 0.26748, 0.88968, 1.8852.

### Round 2, 7 x 7

constrained_pin_transition: 0.0186, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074

related_pin_transition: 0.0186, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074

Worst cell centre +8.9 ps at constrained_pin_transition 2.1963, related_pin_transition 0.14304.
Worst midpoint of constrained_pin_transition -3.5 ps at constrained_pin_transition 0.14304, related_pin_transition 0.88968.
Worst midpoint of related_pin_transition +10.8 ps at constrained_pin_transition 2.5074, related_pin_transition 0.14304.

11 of 36 centres and 29 of 84 midpoints on grid lines lie more than 2 ps from interpolation.

| point | constrained_pin_transition | related_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|---|
| centre | 0.14304 | 0.14304 | 139.2 | 131.0 | +8.2 |
| centre | 0.14304 | 0.70302 | 78.0 | 80.5 | -2.5 |
| centre | 0.14304 | 1.07634 | 56.9 | 60.0 | -3.1 |
| centre | 0.14304 | 1.5741 | 35.6 | 38.5 | -2.9 |
| centre | 0.14304 | 2.1963 | 14.0 | 17.0 | -3.0 |
| centre | 0.39192 | 0.14304 | 218.0 | 210.5 | +7.5 |
| centre | 0.39192 | 2.1963 | 82.9 | 85.0 | -2.1 |
| centre | 0.70302 | 0.14304 | 288.8 | 281.0 | +7.8 |
| centre | 1.07634 | 0.14304 | 355.0 | 346.5 | +8.5 |
| centre | 1.5741 | 0.14304 | 422.8 | 415.0 | +7.8 |
| centre | 2.1963 | 0.14304 | 492.9 | 484.0 | +8.9 |
| midpoint of constrained_pin_transition | 0.14304 | 0.26748 | 112.0 | 114.5 | -2.5 |
| midpoint of constrained_pin_transition | 0.14304 | 0.51636 | 90.0 | 93.0 | -3.0 |
| midpoint of constrained_pin_transition | 0.14304 | 0.88968 | 66.0 | 69.5 | -3.5 |
| midpoint of constrained_pin_transition | 0.14304 | 1.263 | 47.8 | 51.0 | -3.2 |
| midpoint of constrained_pin_transition | 0.14304 | 1.8852 | 23.5 | 27.0 | -3.5 |
| midpoint of constrained_pin_transition | 0.14304 | 2.5074 | 4.5 | 8.0 | -3.5 |
| midpoint of constrained_pin_transition | 0.39192 | 0.0186 | 247.5 | 250.0 | -2.5 |
| midpoint of constrained_pin_transition | 0.39192 | 0.26748 | 188.5 | 191.0 | -2.5 |
| midpoint of constrained_pin_transition | 0.39192 | 0.51636 | 163.5 | 166.0 | -2.5 |
| midpoint of constrained_pin_transition | 0.39192 | 0.88968 | 137.2 | 140.0 | -2.8 |
| midpoint of constrained_pin_transition | 0.39192 | 1.263 | 117.8 | 120.0 | -2.2 |
| midpoint of constrained_pin_transition | 0.39192 | 1.8852 | 92.8 | 95.0 | -2.2 |
| midpoint of constrained_pin_transition | 0.39192 | 2.5074 | 73.0 | 75.5 | -2.5 |
| midpoint of constrained_pin_transition | 0.70302 | 0.0186 | 321.2 | 324.0 | -2.8 |
| midpoint of constrained_pin_transition | 0.70302 | 0.26748 | 256.2 | 258.5 | -2.2 |
| midpoint of constrained_pin_transition | 0.70302 | 0.51636 | 227.8 | 230.0 | -2.2 |
| midpoint of constrained_pin_transition | 0.70302 | 0.88968 | 198.8 | 201.0 | -2.2 |
| midpoint of constrained_pin_transition | 0.70302 | 1.263 | 177.2 | 179.5 | -2.2 |
| midpoint of constrained_pin_transition | 0.70302 | 1.8852 | 150.8 | 153.0 | -2.2 |
| midpoint of constrained_pin_transition | 0.70302 | 2.5074 | 130.2 | 132.5 | -2.2 |
| midpoint of constrained_pin_transition | 1.5741 | 0.0186 | 460.0 | 462.5 | -2.5 |
| midpoint of constrained_pin_transition | 1.5741 | 0.26748 | 385.5 | 388.0 | -2.5 |
| midpoint of related_pin_transition | 0.0186 | 0.14304 | 94.0 | 83.5 | +10.5 |
| midpoint of related_pin_transition | 0.26748 | 0.14304 | 184.5 | 174.5 | +10.0 |
| midpoint of related_pin_transition | 0.51636 | 0.14304 | 251.5 | 241.5 | +10.0 |
| midpoint of related_pin_transition | 0.88968 | 0.14304 | 326.0 | 315.5 | +10.5 |
| midpoint of related_pin_transition | 1.263 | 0.14304 | 384.0 | 374.0 | +10.0 |
| midpoint of related_pin_transition | 1.8852 | 0.14304 | 461.5 | 451.0 | +10.5 |
| midpoint of related_pin_transition | 2.5074 | 0.14304 | 524.2 | 513.5 | +10.8 |

Added: constrained_pin_transition 0.14304, 0.39192; related_pin_transition 0.14304.

### Round 3, 9 x 8

constrained_pin_transition: 0.0186, 0.14304, 0.26748, 0.39192, 0.51636, 0.88968, 1.263, 1.8852, 2.5074

related_pin_transition: 0.0186, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074

Worst cell centre +5.4 ps at constrained_pin_transition 0.08082, related_pin_transition 0.08082.
Worst midpoint of constrained_pin_transition -2.8 ps at constrained_pin_transition 0.70302, related_pin_transition 0.0186.
Worst midpoint of related_pin_transition +5.5 ps at constrained_pin_transition 0.0186, related_pin_transition 0.08082.

6 of 56 centres and 20 of 127 midpoints on grid lines lie more than 2 ps from interpolation.

| point | constrained_pin_transition | related_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|---|
| centre | 0.08082 | 0.08082 | 125.9 | 120.5 | +5.4 |
| centre | 0.20526 | 0.08082 | 171.6 | 167.0 | +4.6 |
| centre | 0.3297 | 0.08082 | 211.9 | 208.0 | +3.9 |
| centre | 0.45414 | 0.08082 | 246.1 | 242.0 | +4.1 |
| centre | 1.07634 | 0.08082 | 367.4 | 364.5 | +2.9 |
| centre | 2.1963 | 0.08082 | 507.2 | 504.5 | +2.8 |
| midpoint of constrained_pin_transition | 0.70302 | 0.0186 | 321.2 | 324.0 | -2.8 |
| midpoint of constrained_pin_transition | 0.70302 | 0.14304 | 278.5 | 281.0 | -2.5 |
| midpoint of constrained_pin_transition | 0.70302 | 0.26748 | 256.2 | 258.5 | -2.2 |
| midpoint of constrained_pin_transition | 0.70302 | 0.51636 | 227.8 | 230.0 | -2.2 |
| midpoint of constrained_pin_transition | 0.70302 | 0.88968 | 198.8 | 201.0 | -2.2 |
| midpoint of constrained_pin_transition | 0.70302 | 1.263 | 177.2 | 179.5 | -2.2 |
| midpoint of constrained_pin_transition | 0.70302 | 1.8852 | 150.8 | 153.0 | -2.2 |
| midpoint of constrained_pin_transition | 0.70302 | 2.5074 | 130.2 | 132.5 | -2.2 |
| midpoint of constrained_pin_transition | 1.5741 | 0.0186 | 460.0 | 462.5 | -2.5 |
| midpoint of constrained_pin_transition | 1.5741 | 0.14304 | 412.5 | 415.0 | -2.5 |
| midpoint of constrained_pin_transition | 1.5741 | 0.26748 | 385.5 | 388.0 | -2.5 |
| midpoint of related_pin_transition | 0.0186 | 0.08082 | 102.0 | 96.5 | +5.5 |
| midpoint of related_pin_transition | 0.14304 | 0.08082 | 149.8 | 144.5 | +5.2 |
| midpoint of related_pin_transition | 0.26748 | 0.08082 | 193.5 | 188.5 | +5.0 |
| midpoint of related_pin_transition | 0.39192 | 0.08082 | 230.2 | 225.5 | +4.8 |
| midpoint of related_pin_transition | 0.51636 | 0.08082 | 262.0 | 257.0 | +5.0 |
| midpoint of related_pin_transition | 0.88968 | 0.08082 | 337.8 | 333.5 | +4.2 |
| midpoint of related_pin_transition | 1.263 | 0.08082 | 397.0 | 392.5 | +4.5 |
| midpoint of related_pin_transition | 1.8852 | 0.08082 | 475.5 | 471.0 | +4.5 |
| midpoint of related_pin_transition | 2.5074 | 0.08082 | 539.0 | 534.5 | +4.5 |

Added: constrained_pin_transition none; related_pin_transition 0.08082.

### Round 4, 9 x 9

constrained_pin_transition: 0.0186, 0.14304, 0.26748, 0.39192, 0.51636, 0.88968, 1.263, 1.8852, 2.5074

related_pin_transition: 0.0186, 0.08082, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074

Worst cell centre -2.1 ps at constrained_pin_transition 0.70302, related_pin_transition 0.11193.
Worst midpoint of constrained_pin_transition -2.8 ps at constrained_pin_transition 0.70302, related_pin_transition 0.0186.
Worst midpoint of related_pin_transition +2.0 ps at constrained_pin_transition 0.0186, related_pin_transition 0.04971.

1 of 64 centres and 13 of 144 midpoints on grid lines lie more than 2 ps from interpolation.

| point | constrained_pin_transition | related_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|---|
| centre | 0.70302 | 0.11193 | 286.9 | 289.0 | -2.1 |
| midpoint of constrained_pin_transition | 0.70302 | 0.0186 | 321.2 | 324.0 | -2.8 |
| midpoint of constrained_pin_transition | 0.70302 | 0.08082 | 295.2 | 298.0 | -2.8 |
| midpoint of constrained_pin_transition | 0.70302 | 0.14304 | 278.5 | 281.0 | -2.5 |
| midpoint of constrained_pin_transition | 0.70302 | 0.26748 | 256.2 | 258.5 | -2.2 |
| midpoint of constrained_pin_transition | 0.70302 | 0.51636 | 227.8 | 230.0 | -2.2 |
| midpoint of constrained_pin_transition | 0.70302 | 0.88968 | 198.8 | 201.0 | -2.2 |
| midpoint of constrained_pin_transition | 0.70302 | 1.263 | 177.2 | 179.5 | -2.2 |
| midpoint of constrained_pin_transition | 0.70302 | 1.8852 | 150.8 | 153.0 | -2.2 |
| midpoint of constrained_pin_transition | 0.70302 | 2.5074 | 130.2 | 132.5 | -2.2 |
| midpoint of constrained_pin_transition | 1.5741 | 0.0186 | 460.0 | 462.5 | -2.5 |
| midpoint of constrained_pin_transition | 1.5741 | 0.08082 | 431.8 | 434.5 | -2.8 |
| midpoint of constrained_pin_transition | 1.5741 | 0.14304 | 412.5 | 415.0 | -2.5 |
| midpoint of constrained_pin_transition | 1.5741 | 0.26748 | 385.5 | 388.0 | -2.5 |

Left out of the Liberty: worst cell centre -2.1 ps and worst edge midpoint -2.8 ps (constrained_pin_transition) with 9 x 9 points, the most an axis may hold is 9, and no added point could make room.

## DR-QF: hold_rising rise_constraint

### Round 1, 4 x 4

constrained_pin_transition: 0.0186, 0.51636, 1.263, 2.5074

related_pin_transition: 0.0186, 0.51636, 1.263, 2.5074

Worst cell centre +15.8 ps at constrained_pin_transition 1.8852, related_pin_transition 0.26748.
Worst midpoint of constrained_pin_transition +18.3 ps at constrained_pin_transition 0.26748, related_pin_transition 0.0186.
Worst midpoint of related_pin_transition +9.2 ps at constrained_pin_transition 1.263, related_pin_transition 0.26748.

9 of 9 centres and 15 of 24 midpoints on grid lines lie more than 2 ps from interpolation.

| point | constrained_pin_transition | related_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|---|
| centre | 0.26748 | 0.26748 | -80.9 | -93.0 | +12.1 |
| centre | 0.26748 | 0.88968 | -49.1 | -63.0 | +13.9 |
| centre | 0.26748 | 1.8852 | -16.9 | -30.0 | +13.1 |
| centre | 0.88968 | 0.26748 | -179.8 | -192.0 | +12.2 |
| centre | 0.88968 | 0.88968 | -161.6 | -167.0 | +5.4 |
| centre | 0.88968 | 1.8852 | -130.2 | -135.0 | +4.8 |
| centre | 1.8852 | 0.26748 | -252.8 | -268.5 | +15.8 |
| centre | 1.8852 | 0.88968 | -255.6 | -262.0 | +6.4 |
| centre | 1.8852 | 1.8852 | -228.0 | -232.5 | +4.5 |
| midpoint of constrained_pin_transition | 0.26748 | 0.0186 | -97.7 | -116.0 | +18.3 |
| midpoint of constrained_pin_transition | 0.26748 | 0.51636 | -64.0 | -79.5 | +15.5 |
| midpoint of constrained_pin_transition | 0.26748 | 1.263 | -34.2 | -49.5 | +15.3 |
| midpoint of constrained_pin_transition | 0.26748 | 2.5074 | 0.5 | -13.5 | +14.0 |
| midpoint of constrained_pin_transition | 0.88968 | 0.0186 | -183.8 | -189.0 | +5.2 |
| midpoint of constrained_pin_transition | 0.88968 | 0.51636 | -175.8 | -182.5 | +6.8 |
| midpoint of constrained_pin_transition | 0.88968 | 1.263 | -147.5 | -154.0 | +6.5 |
| midpoint of constrained_pin_transition | 0.88968 | 2.5074 | -113.0 | -119.0 | +6.0 |
| midpoint of constrained_pin_transition | 1.8852 | 0.0186 | -238.8 | -243.5 | +4.8 |
| midpoint of constrained_pin_transition | 1.8852 | 0.51636 | -266.8 | -273.0 | +6.2 |
| midpoint of constrained_pin_transition | 1.8852 | 1.263 | -244.5 | -250.0 | +5.5 |
| midpoint of constrained_pin_transition | 1.8852 | 2.5074 | -211.5 | -217.0 | +5.5 |
| midpoint of related_pin_transition | 0.0186 | 0.26748 | -20.5 | -13.5 | -7.0 |
| midpoint of related_pin_transition | 1.263 | 0.26748 | -218.2 | -227.5 | +9.2 |
| midpoint of related_pin_transition | 2.5074 | 0.26748 | -287.2 | -296.0 | +8.8 |

Added: constrained_pin_transition 0.26748, 0.88968, 1.8852; related_pin_transition 0.26748.

### Round 2, 7 x 5

constrained_pin_transition: 0.0186, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074

related_pin_transition: 0.0186, 0.26748, 0.51636, 1.263, 2.5074

Worst cell centre -5.4 ps at constrained_pin_transition 2.1963, related_pin_transition 0.14304.
Worst midpoint of constrained_pin_transition +8.0 ps at constrained_pin_transition 0.14304, related_pin_transition 0.0186.
Worst midpoint of related_pin_transition -6.2 ps at constrained_pin_transition 2.5074, related_pin_transition 0.14304.

11 of 24 centres and 21 of 58 midpoints on grid lines lie more than 2 ps from interpolation.

| point | constrained_pin_transition | related_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|---|
| centre | 0.14304 | 0.39192 | -46.2 | -50.5 | +4.2 |
| centre | 0.14304 | 0.88968 | -24.2 | -27.0 | +2.8 |
| centre | 0.14304 | 1.8852 | 8.5 | 6.0 | +2.5 |
| centre | 0.39192 | 0.39192 | -110.8 | -113.0 | +2.2 |
| centre | 0.70302 | 0.39192 | -161.2 | -163.5 | +2.2 |
| centre | 1.07634 | 0.39192 | -206.1 | -208.5 | +2.4 |
| centre | 1.5741 | 0.14304 | -238.4 | -235.0 | -3.4 |
| centre | 1.5741 | 0.39192 | -247.9 | -252.5 | +4.6 |
| centre | 2.1963 | 0.14304 | -267.9 | -262.5 | -5.4 |
| centre | 2.1963 | 0.39192 | -287.1 | -292.5 | +5.4 |
| centre | 2.1963 | 0.88968 | -281.9 | -284.5 | +2.6 |
| midpoint of constrained_pin_transition | 0.14304 | 0.0186 | -79.0 | -87.0 | +8.0 |
| midpoint of constrained_pin_transition | 0.14304 | 0.26748 | -53.2 | -58.0 | +4.8 |
| midpoint of constrained_pin_transition | 0.14304 | 0.51636 | -39.2 | -44.0 | +4.8 |
| midpoint of constrained_pin_transition | 0.14304 | 1.263 | -9.2 | -13.5 | +4.3 |
| midpoint of constrained_pin_transition | 0.14304 | 2.5074 | 26.2 | 22.0 | +4.2 |
| midpoint of constrained_pin_transition | 0.39192 | 0.0186 | -134.8 | -137.0 | +2.2 |
| midpoint of constrained_pin_transition | 0.39192 | 0.26748 | -117.2 | -119.5 | +2.2 |
| midpoint of constrained_pin_transition | 0.39192 | 0.51636 | -104.2 | -106.5 | +2.2 |
| midpoint of constrained_pin_transition | 0.39192 | 1.263 | -74.5 | -77.0 | +2.5 |
| midpoint of constrained_pin_transition | 0.39192 | 2.5074 | -39.2 | -42.0 | +2.8 |
| midpoint of constrained_pin_transition | 0.70302 | 0.26748 | -166.8 | -169.0 | +2.2 |
| midpoint of constrained_pin_transition | 0.70302 | 0.51636 | -155.8 | -158.0 | +2.2 |
| midpoint of constrained_pin_transition | 0.70302 | 1.263 | -126.8 | -129.0 | +2.2 |
| midpoint of constrained_pin_transition | 1.5741 | 0.26748 | -248.0 | -250.5 | +2.5 |
| midpoint of related_pin_transition | 0.0186 | 0.14304 | -27.8 | -22.5 | -5.2 |
| midpoint of related_pin_transition | 0.26748 | 0.14304 | -104.5 | -101.5 | -3.0 |
| midpoint of related_pin_transition | 1.263 | 0.14304 | -220.8 | -217.0 | -3.8 |
| midpoint of related_pin_transition | 1.8852 | 0.14304 | -256.0 | -250.0 | -6.0 |
| midpoint of related_pin_transition | 2.5074 | 0.14304 | -279.8 | -273.5 | -6.2 |
| midpoint of related_pin_transition | 1.8852 | 0.39192 | -270.8 | -274.5 | +3.8 |
| midpoint of related_pin_transition | 2.5074 | 0.39192 | -303.5 | -308.5 | +5.0 |

Added: constrained_pin_transition 0.14304, 0.39192; related_pin_transition 0.14304, 0.39192.

### Round 3, 9 x 7

constrained_pin_transition: 0.0186, 0.14304, 0.26748, 0.39192, 0.51636, 0.88968, 1.263, 1.8852, 2.5074

related_pin_transition: 0.0186, 0.14304, 0.26748, 0.39192, 0.51636, 1.263, 2.5074

Worst cell centre -5.6 ps at constrained_pin_transition 2.1963, related_pin_transition 0.08082.
Worst midpoint of constrained_pin_transition +2.5 ps at constrained_pin_transition 0.70302, related_pin_transition 0.14304.
Worst midpoint of related_pin_transition -6.8 ps at constrained_pin_transition 1.8852, related_pin_transition 0.08082.

15 of 48 centres and 15 of 110 midpoints on grid lines lie more than 2 ps from interpolation.

| point | constrained_pin_transition | related_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|---|
| centre | 0.08082 | 0.08082 | -54.8 | -52.5 | -2.2 |
| centre | 0.45414 | 0.08082 | -141.0 | -138.0 | -3.0 |
| centre | 0.70302 | 0.08082 | -169.6 | -166.5 | -3.1 |
| centre | 0.70302 | 0.20526 | -167.4 | -171.0 | +3.6 |
| centre | 0.70302 | 0.3297 | -164.1 | -166.5 | +2.4 |
| centre | 0.70302 | 0.45414 | -158.6 | -161.0 | +2.4 |
| centre | 1.07634 | 0.08082 | -202.2 | -197.0 | -5.2 |
| centre | 1.07634 | 0.20526 | -206.4 | -210.0 | +3.6 |
| centre | 1.5741 | 0.08082 | -231.1 | -226.0 | -5.1 |
| centre | 1.5741 | 0.20526 | -240.8 | -244.5 | +3.7 |
| centre | 1.5741 | 0.3297 | -249.2 | -252.5 | +3.2 |
| centre | 1.5741 | 0.45414 | -249.1 | -251.5 | +2.4 |
| centre | 2.1963 | 0.08082 | -257.6 | -252.0 | -5.6 |
| centre | 2.1963 | 0.3297 | -286.9 | -290.0 | +3.1 |
| centre | 2.1963 | 0.88968 | -281.9 | -284.5 | +2.6 |
| midpoint of constrained_pin_transition | 0.70302 | 0.14304 | -168.0 | -170.5 | +2.5 |
| midpoint of constrained_pin_transition | 0.70302 | 0.26748 | -166.8 | -169.0 | +2.2 |
| midpoint of constrained_pin_transition | 0.70302 | 0.51636 | -155.8 | -158.0 | +2.2 |
| midpoint of constrained_pin_transition | 0.70302 | 1.263 | -126.8 | -129.0 | +2.2 |
| midpoint of constrained_pin_transition | 1.5741 | 0.26748 | -248.0 | -250.5 | +2.5 |
| midpoint of related_pin_transition | 0.0186 | 0.08082 | -32.2 | -29.0 | -3.2 |
| midpoint of related_pin_transition | 0.14304 | 0.08082 | -77.2 | -74.0 | -3.2 |
| midpoint of related_pin_transition | 0.26748 | 0.08082 | -108.8 | -106.0 | -2.8 |
| midpoint of related_pin_transition | 0.39192 | 0.08082 | -131.8 | -129.0 | -2.8 |
| midpoint of related_pin_transition | 0.51636 | 0.08082 | -150.2 | -146.0 | -4.2 |
| midpoint of related_pin_transition | 0.88968 | 0.08082 | -189.0 | -183.0 | -6.0 |
| midpoint of related_pin_transition | 1.263 | 0.08082 | -215.5 | -209.0 | -6.5 |
| midpoint of related_pin_transition | 1.8852 | 0.08082 | -246.8 | -240.0 | -6.8 |
| midpoint of related_pin_transition | 2.5074 | 0.08082 | -268.5 | -262.0 | -6.5 |
| midpoint of related_pin_transition | 1.263 | 0.20526 | -222.2 | -224.5 | +2.2 |

Added: constrained_pin_transition none; related_pin_transition 0.08082, 0.3297.

### Round 4, 9 x 9

constrained_pin_transition: 0.0186, 0.14304, 0.26748, 0.39192, 0.51636, 0.88968, 1.263, 1.8852, 2.5074

related_pin_transition: 0.0186, 0.08082, 0.14304, 0.26748, 0.3297, 0.39192, 0.51636, 1.263, 2.5074

Worst cell centre +3.7 ps at constrained_pin_transition 1.5741, related_pin_transition 0.20526.
Worst midpoint of constrained_pin_transition +2.5 ps at constrained_pin_transition 0.70302, related_pin_transition 0.14304.
Worst midpoint of related_pin_transition +2.2 ps at constrained_pin_transition 1.263, related_pin_transition 0.20526.

10 of 64 centres and 7 of 144 midpoints on grid lines lie more than 2 ps from interpolation.

| point | constrained_pin_transition | related_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|---|
| centre | 0.70302 | 0.11193 | -166.2 | -168.5 | +2.2 |
| centre | 0.70302 | 0.20526 | -167.4 | -171.0 | +3.6 |
| centre | 0.70302 | 0.29859 | -165.5 | -168.0 | +2.5 |
| centre | 0.70302 | 0.36081 | -162.9 | -165.0 | +2.1 |
| centre | 0.70302 | 0.45414 | -158.6 | -161.0 | +2.4 |
| centre | 1.07634 | 0.20526 | -206.4 | -210.0 | +3.6 |
| centre | 1.5741 | 0.20526 | -240.8 | -244.5 | +3.7 |
| centre | 1.5741 | 0.29859 | -249.2 | -251.5 | +2.2 |
| centre | 1.5741 | 0.45414 | -249.1 | -251.5 | +2.4 |
| centre | 2.1963 | 0.88968 | -281.9 | -284.5 | +2.6 |
| midpoint of constrained_pin_transition | 0.70302 | 0.14304 | -168.0 | -170.5 | +2.5 |
| midpoint of constrained_pin_transition | 0.70302 | 0.26748 | -166.8 | -169.0 | +2.2 |
| midpoint of constrained_pin_transition | 0.70302 | 0.3297 | -164.2 | -166.5 | +2.2 |
| midpoint of constrained_pin_transition | 0.70302 | 0.51636 | -155.8 | -158.0 | +2.2 |
| midpoint of constrained_pin_transition | 0.70302 | 1.263 | -126.8 | -129.0 | +2.2 |
| midpoint of constrained_pin_transition | 1.5741 | 0.26748 | -248.0 | -250.5 | +2.5 |
| midpoint of related_pin_transition | 1.263 | 0.20526 | -222.2 | -224.5 | +2.2 |

Left out of the Liberty: worst cell centre +3.7 ps and worst edge midpoint +2.5 ps (constrained_pin_transition) with 9 x 9 points, the most an axis may hold is 9, and no added point could make room.

## DF-QF: setup_rising fall_constraint

### Round 1, 4 x 4

constrained_pin_transition: 0.0186, 0.51636, 1.263, 2.5074

related_pin_transition: 0.0186, 0.51636, 1.263, 2.5074

Worst cell centre +12.9 ps at constrained_pin_transition 1.8852, related_pin_transition 0.26748.
Worst midpoint of constrained_pin_transition -11.8 ps at constrained_pin_transition 0.26748, related_pin_transition 0.0186.
Worst midpoint of related_pin_transition +23.0 ps at constrained_pin_transition 2.5074, related_pin_transition 0.26748.

9 of 9 centres and 24 of 24 midpoints on grid lines lie more than 2 ps from interpolation.

| point | constrained_pin_transition | related_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|---|
| centre | 0.26748 | 0.26748 | 145.9 | 138.5 | +7.4 |
| centre | 0.26748 | 0.88968 | 42.5 | 47.5 | -5.0 |
| centre | 0.26748 | 1.8852 | -39.4 | -33.5 | -5.9 |
| centre | 0.88968 | 0.26748 | 313.4 | 304.0 | +9.4 |
| centre | 0.88968 | 0.88968 | 210.5 | 214.5 | -4.0 |
| centre | 0.88968 | 1.8852 | 127.5 | 131.5 | -4.0 |
| centre | 1.8852 | 0.26748 | 476.4 | 463.5 | +12.9 |
| centre | 1.8852 | 0.88968 | 374.5 | 378.0 | -3.5 |
| centre | 1.8852 | 1.8852 | 293.8 | 298.0 | -4.2 |
| midpoint of constrained_pin_transition | 0.26748 | 0.0186 | 208.7 | 220.5 | -11.8 |
| midpoint of constrained_pin_transition | 0.26748 | 0.51636 | 83.0 | 94.0 | -11.0 |
| midpoint of constrained_pin_transition | 0.26748 | 1.263 | 2.0 | 12.0 | -10.0 |
| midpoint of constrained_pin_transition | 0.26748 | 2.5074 | -80.8 | -70.5 | -10.2 |
| midpoint of constrained_pin_transition | 0.88968 | 0.0186 | 375.5 | 384.5 | -9.0 |
| midpoint of constrained_pin_transition | 0.88968 | 0.51636 | 251.2 | 261.0 | -9.8 |
| midpoint of constrained_pin_transition | 0.88968 | 1.263 | 169.8 | 178.5 | -8.7 |
| midpoint of constrained_pin_transition | 0.88968 | 2.5074 | 85.3 | 94.0 | -8.7 |
| midpoint of constrained_pin_transition | 1.8852 | 0.0186 | 539.0 | 546.5 | -7.5 |
| midpoint of constrained_pin_transition | 1.8852 | 0.51636 | 413.8 | 422.0 | -8.2 |
| midpoint of constrained_pin_transition | 1.8852 | 1.263 | 335.2 | 343.5 | -8.2 |
| midpoint of constrained_pin_transition | 1.8852 | 2.5074 | 252.2 | 260.5 | -8.2 |
| midpoint of related_pin_transition | 0.0186 | 0.26748 | 56.2 | 36.5 | +19.8 |
| midpoint of related_pin_transition | 0.51636 | 0.26748 | 235.5 | 217.0 | +18.5 |
| midpoint of related_pin_transition | 1.263 | 0.26748 | 391.2 | 372.0 | +19.2 |
| midpoint of related_pin_transition | 2.5074 | 0.26748 | 561.5 | 538.5 | +23.0 |
| midpoint of related_pin_transition | 0.0186 | 0.88968 | -46.8 | -52.0 | +5.2 |
| midpoint of related_pin_transition | 0.51636 | 0.88968 | 131.8 | 126.0 | +5.8 |
| midpoint of related_pin_transition | 1.263 | 0.88968 | 289.2 | 284.0 | +5.2 |
| midpoint of related_pin_transition | 2.5074 | 0.88968 | 459.8 | 455.0 | +4.8 |
| midpoint of related_pin_transition | 0.0186 | 1.8852 | -127.0 | -131.5 | +4.5 |
| midpoint of related_pin_transition | 0.51636 | 1.8852 | 48.2 | 43.5 | +4.8 |
| midpoint of related_pin_transition | 1.263 | 1.8852 | 206.8 | 202.0 | +4.8 |
| midpoint of related_pin_transition | 2.5074 | 1.8852 | 380.8 | 376.5 | +4.2 |

Added: constrained_pin_transition 0.26748, 0.88968, 1.8852; related_pin_transition 0.26748, 0.88968, 1.8852.

### Round 2, 7 x 7

constrained_pin_transition: 0.0186, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074

related_pin_transition: 0.0186, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074

Worst cell centre +9.4 ps at constrained_pin_transition 2.1963, related_pin_transition 0.14304.
Worst midpoint of constrained_pin_transition -3.5 ps at constrained_pin_transition 0.70302, related_pin_transition 0.26748.
Worst midpoint of related_pin_transition +10.8 ps at constrained_pin_transition 2.5074, related_pin_transition 0.14304.

9 of 36 centres and 41 of 84 midpoints on grid lines lie more than 2 ps from interpolation.

| point | constrained_pin_transition | related_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|---|
| centre | 0.14304 | 0.14304 | 128.8 | 121.5 | +7.2 |
| centre | 0.14304 | 2.1963 | -100.8 | -98.5 | -2.2 |
| centre | 0.39192 | 0.14304 | 218.5 | 212.5 | +6.0 |
| centre | 0.70302 | 0.14304 | 300.9 | 295.0 | +5.9 |
| centre | 0.70302 | 1.07634 | 152.4 | 154.5 | -2.1 |
| centre | 0.70302 | 2.1963 | 68.8 | 71.0 | -2.2 |
| centre | 1.07634 | 0.14304 | 378.4 | 370.5 | +7.9 |
| centre | 1.5741 | 0.14304 | 458.8 | 451.0 | +7.8 |
| centre | 2.1963 | 0.14304 | 543.4 | 534.0 | +9.4 |
| midpoint of constrained_pin_transition | 0.14304 | 0.0186 | 170.0 | 172.5 | -2.5 |
| midpoint of constrained_pin_transition | 0.14304 | 0.26748 | 87.5 | 90.0 | -2.5 |
| midpoint of constrained_pin_transition | 0.14304 | 0.51636 | 43.5 | 46.0 | -2.5 |
| midpoint of constrained_pin_transition | 0.14304 | 0.88968 | -2.2 | 0.5 | -2.8 |
| midpoint of constrained_pin_transition | 0.14304 | 1.263 | -37.2 | -34.5 | -2.8 |
| midpoint of constrained_pin_transition | 0.14304 | 1.8852 | -82.5 | -79.5 | -3.0 |
| midpoint of constrained_pin_transition | 0.14304 | 2.5074 | -119.0 | -116.0 | -3.0 |
| midpoint of constrained_pin_transition | 0.39192 | 0.0186 | 259.2 | 262.5 | -3.2 |
| midpoint of constrained_pin_transition | 0.39192 | 0.26748 | 177.8 | 181.0 | -3.2 |
| midpoint of constrained_pin_transition | 0.39192 | 0.51636 | 133.5 | 136.5 | -3.0 |
| midpoint of constrained_pin_transition | 0.39192 | 0.88968 | 86.7 | 89.5 | -2.8 |
| midpoint of constrained_pin_transition | 0.39192 | 1.263 | 51.2 | 54.0 | -2.8 |
| midpoint of constrained_pin_transition | 0.39192 | 1.8852 | 5.0 | 7.5 | -2.5 |
| midpoint of constrained_pin_transition | 0.39192 | 2.5074 | -32.3 | -29.5 | -2.8 |
| midpoint of constrained_pin_transition | 0.70302 | 0.0186 | 341.2 | 344.0 | -2.8 |
| midpoint of constrained_pin_transition | 0.70302 | 0.26748 | 260.5 | 264.0 | -3.5 |
| midpoint of constrained_pin_transition | 0.70302 | 0.51636 | 217.0 | 220.0 | -3.0 |
| midpoint of constrained_pin_transition | 0.70302 | 0.88968 | 170.2 | 173.5 | -3.2 |
| midpoint of constrained_pin_transition | 0.70302 | 1.263 | 134.5 | 137.5 | -3.0 |
| midpoint of constrained_pin_transition | 0.70302 | 1.8852 | 87.5 | 90.5 | -3.0 |
| midpoint of constrained_pin_transition | 0.70302 | 2.5074 | 50.0 | 53.0 | -3.0 |
| midpoint of constrained_pin_transition | 1.5741 | 0.0186 | 499.8 | 502.0 | -2.2 |
| midpoint of constrained_pin_transition | 1.5741 | 0.26748 | 417.8 | 420.5 | -2.8 |
| midpoint of constrained_pin_transition | 1.5741 | 0.51636 | 375.8 | 378.5 | -2.8 |
| midpoint of constrained_pin_transition | 1.5741 | 0.88968 | 331.0 | 333.5 | -2.5 |
| midpoint of constrained_pin_transition | 1.5741 | 1.263 | 296.3 | 299.0 | -2.7 |
| midpoint of constrained_pin_transition | 1.5741 | 1.8852 | 250.0 | 252.5 | -2.5 |
| midpoint of constrained_pin_transition | 1.5741 | 2.5074 | 212.5 | 215.0 | -2.5 |
| midpoint of related_pin_transition | 0.0186 | 0.14304 | 78.0 | 68.5 | +9.5 |
| midpoint of related_pin_transition | 0.26748 | 0.14304 | 179.5 | 170.5 | +9.0 |
| midpoint of related_pin_transition | 0.51636 | 0.14304 | 257.5 | 248.5 | +9.0 |
| midpoint of related_pin_transition | 0.88968 | 0.14304 | 344.2 | 335.0 | +9.2 |
| midpoint of related_pin_transition | 1.263 | 0.14304 | 412.5 | 402.5 | +10.0 |
| midpoint of related_pin_transition | 1.8852 | 0.14304 | 505.0 | 494.5 | +10.5 |
| midpoint of related_pin_transition | 2.5074 | 0.14304 | 581.8 | 571.0 | +10.8 |
| midpoint of related_pin_transition | 0.0186 | 0.39192 | 14.8 | 12.5 | +2.3 |
| midpoint of related_pin_transition | 1.8852 | 0.39192 | 442.8 | 440.5 | +2.2 |
| midpoint of related_pin_transition | 2.5074 | 0.39192 | 518.2 | 516.0 | +2.2 |
| midpoint of related_pin_transition | 0.0186 | 0.70302 | -29.5 | -31.5 | +2.0 |
| midpoint of related_pin_transition | 0.51636 | 0.70302 | 149.5 | 147.5 | +2.0 |
| midpoint of related_pin_transition | 0.88968 | 0.70302 | 237.8 | 235.5 | +2.2 |

Added: constrained_pin_transition 0.39192, 0.70302; related_pin_transition 0.14304, 0.39192.

### Round 3, 9 x 9

constrained_pin_transition: 0.0186, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.8852, 2.5074

related_pin_transition: 0.0186, 0.14304, 0.26748, 0.39192, 0.51636, 0.88968, 1.263, 1.8852, 2.5074

Worst cell centre +2.6 ps at constrained_pin_transition 0.79635, related_pin_transition 0.08082.
Worst midpoint of constrained_pin_transition -3.0 ps at constrained_pin_transition 0.14304, related_pin_transition 1.8852.
Worst midpoint of related_pin_transition +3.5 ps at constrained_pin_transition 1.8852, related_pin_transition 0.08082.

5 of 64 centres and 30 of 144 midpoints on grid lines lie more than 2 ps from interpolation.

| point | constrained_pin_transition | related_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|---|
| centre | 0.14304 | 2.1963 | -100.8 | -98.5 | -2.2 |
| centre | 0.3297 | 0.08082 | 216.5 | 214.0 | +2.5 |
| centre | 0.45414 | 0.08082 | 255.4 | 253.0 | +2.4 |
| centre | 0.79635 | 0.08082 | 339.6 | 337.0 | +2.6 |
| centre | 1.5741 | 0.45414 | 385.3 | 387.5 | -2.2 |
| midpoint of constrained_pin_transition | 0.14304 | 0.0186 | 170.0 | 172.5 | -2.5 |
| midpoint of constrained_pin_transition | 0.14304 | 0.26748 | 87.5 | 90.0 | -2.5 |
| midpoint of constrained_pin_transition | 0.14304 | 0.39192 | 63.5 | 66.0 | -2.5 |
| midpoint of constrained_pin_transition | 0.14304 | 0.51636 | 43.5 | 46.0 | -2.5 |
| midpoint of constrained_pin_transition | 0.14304 | 0.88968 | -2.2 | 0.5 | -2.8 |
| midpoint of constrained_pin_transition | 0.14304 | 1.263 | -37.2 | -34.5 | -2.8 |
| midpoint of constrained_pin_transition | 0.14304 | 1.8852 | -82.5 | -79.5 | -3.0 |
| midpoint of constrained_pin_transition | 0.14304 | 2.5074 | -119.0 | -116.0 | -3.0 |
| midpoint of constrained_pin_transition | 1.5741 | 0.0186 | 499.8 | 502.0 | -2.2 |
| midpoint of constrained_pin_transition | 1.5741 | 0.14304 | 448.5 | 451.0 | -2.5 |
| midpoint of constrained_pin_transition | 1.5741 | 0.26748 | 417.8 | 420.5 | -2.8 |
| midpoint of constrained_pin_transition | 1.5741 | 0.39192 | 394.8 | 397.5 | -2.8 |
| midpoint of constrained_pin_transition | 1.5741 | 0.51636 | 375.8 | 378.5 | -2.8 |
| midpoint of constrained_pin_transition | 1.5741 | 0.88968 | 331.0 | 333.5 | -2.5 |
| midpoint of constrained_pin_transition | 1.5741 | 1.263 | 296.3 | 299.0 | -2.7 |
| midpoint of constrained_pin_transition | 1.5741 | 1.8852 | 250.0 | 252.5 | -2.5 |
| midpoint of constrained_pin_transition | 1.5741 | 2.5074 | 212.5 | 215.0 | -2.5 |
| midpoint of related_pin_transition | 0.0186 | 0.08082 | 94.0 | 91.0 | +3.0 |
| midpoint of related_pin_transition | 0.26748 | 0.08082 | 195.5 | 192.5 | +3.0 |
| midpoint of related_pin_transition | 0.39192 | 0.08082 | 237.5 | 234.5 | +3.0 |
| midpoint of related_pin_transition | 0.51636 | 0.08082 | 273.2 | 270.5 | +2.8 |
| midpoint of related_pin_transition | 0.70302 | 0.08082 | 319.5 | 316.5 | +3.0 |
| midpoint of related_pin_transition | 0.88968 | 0.08082 | 359.8 | 356.5 | +3.2 |
| midpoint of related_pin_transition | 1.263 | 0.08082 | 427.8 | 424.5 | +3.2 |
| midpoint of related_pin_transition | 1.8852 | 0.08082 | 520.5 | 517.0 | +3.5 |
| midpoint of related_pin_transition | 2.5074 | 0.08082 | 598.0 | 595.0 | +3.0 |
| midpoint of related_pin_transition | 0.0186 | 0.70302 | -29.5 | -31.5 | +2.0 |
| midpoint of related_pin_transition | 0.39192 | 0.70302 | 113.0 | 111.0 | +2.0 |
| midpoint of related_pin_transition | 0.51636 | 0.70302 | 149.5 | 147.5 | +2.0 |
| midpoint of related_pin_transition | 0.88968 | 0.70302 | 237.8 | 235.5 | +2.2 |

Left out of the Liberty: worst cell centre +2.6 ps and worst edge midpoint +3.5 ps (related_pin_transition) with 9 x 9 points, the most an axis may hold is 9, and no added point could make room.

## DF-QR: hold_rising fall_constraint

### Round 1, 4 x 4

constrained_pin_transition: 0.0186, 0.51636, 1.263, 2.5074

related_pin_transition: 0.0186, 0.51636, 1.263, 2.5074

Worst cell centre +16.8 ps at constrained_pin_transition 1.8852, related_pin_transition 0.26748.
Worst midpoint of constrained_pin_transition +20.5 ps at constrained_pin_transition 0.26748, related_pin_transition 0.0186.
Worst midpoint of related_pin_transition +16.2 ps at constrained_pin_transition 2.5074, related_pin_transition 0.26748.

9 of 9 centres and 22 of 24 midpoints on grid lines lie more than 2 ps from interpolation.

| point | constrained_pin_transition | related_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|---|
| centre | 0.26748 | 0.26748 | -45.0 | -50.0 | +5.0 |
| centre | 0.26748 | 0.88968 | 31.4 | 20.5 | +10.9 |
| centre | 0.26748 | 1.8852 | 98.4 | 88.0 | +10.4 |
| centre | 0.88968 | 0.26748 | -168.2 | -174.0 | +5.8 |
| centre | 0.88968 | 0.88968 | -110.5 | -115.0 | +4.5 |
| centre | 0.88968 | 1.8852 | -47.5 | -52.5 | +5.0 |
| centre | 1.8852 | 0.26748 | -268.8 | -285.5 | +16.8 |
| centre | 1.8852 | 0.88968 | -241.2 | -247.0 | +5.7 |
| centre | 1.8852 | 1.8852 | -188.1 | -193.5 | +5.4 |
| midpoint of constrained_pin_transition | 0.26748 | 0.0186 | -89.5 | -110.0 | +20.5 |
| midpoint of constrained_pin_transition | 0.26748 | 0.51636 | -0.5 | -16.0 | +15.5 |
| midpoint of constrained_pin_transition | 0.26748 | 1.263 | 63.2 | 49.0 | +14.2 |
| midpoint of constrained_pin_transition | 0.26748 | 2.5074 | 133.5 | 120.5 | +13.0 |
| midpoint of constrained_pin_transition | 0.88968 | 0.0186 | -197.2 | -203.5 | +6.2 |
| midpoint of constrained_pin_transition | 0.88968 | 0.51636 | -139.3 | -147.0 | +7.7 |
| midpoint of constrained_pin_transition | 0.88968 | 1.263 | -81.8 | -89.0 | +7.2 |
| midpoint of constrained_pin_transition | 0.88968 | 2.5074 | -13.3 | -20.5 | +7.2 |
| midpoint of constrained_pin_transition | 1.8852 | 0.0186 | -274.2 | -278.5 | +4.2 |
| midpoint of constrained_pin_transition | 1.8852 | 0.51636 | -263.2 | -270.0 | +6.8 |
| midpoint of constrained_pin_transition | 1.8852 | 1.263 | -219.2 | -226.0 | +6.8 |
| midpoint of constrained_pin_transition | 1.8852 | 2.5074 | -157.0 | -164.0 | +7.0 |
| midpoint of related_pin_transition | 0.0186 | 0.26748 | 28.2 | 42.5 | -14.3 |
| midpoint of related_pin_transition | 0.51636 | 0.26748 | -118.2 | -110.0 | -8.2 |
| midpoint of related_pin_transition | 1.263 | 0.26748 | -218.2 | -222.5 | +4.2 |
| midpoint of related_pin_transition | 2.5074 | 0.26748 | -319.2 | -335.5 | +16.2 |
| midpoint of related_pin_transition | 0.0186 | 0.88968 | 110.0 | 114.0 | -4.0 |
| midpoint of related_pin_transition | 0.51636 | 0.88968 | -47.2 | -43.5 | -3.7 |
| midpoint of related_pin_transition | 1.263 | 0.88968 | -173.8 | -171.5 | -2.2 |
| midpoint of related_pin_transition | 0.0186 | 1.8852 | 177.5 | 180.5 | -3.0 |
| midpoint of related_pin_transition | 0.51636 | 1.8852 | 19.2 | 22.5 | -3.2 |
| midpoint of related_pin_transition | 1.263 | 1.8852 | -114.2 | -112.0 | -2.2 |

Added: constrained_pin_transition 0.26748, 0.88968, 1.8852; related_pin_transition 0.26748, 0.88968, 1.8852.

### Round 2, 7 x 7

constrained_pin_transition: 0.0186, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074

related_pin_transition: 0.0186, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074

Worst cell centre +8.6 ps at constrained_pin_transition 2.1963, related_pin_transition 0.14304.
Worst midpoint of constrained_pin_transition +7.0 ps at constrained_pin_transition 0.14304, related_pin_transition 0.0186.
Worst midpoint of related_pin_transition +8.2 ps at constrained_pin_transition 2.5074, related_pin_transition 0.14304.

12 of 36 centres and 32 of 84 midpoints on grid lines lie more than 2 ps from interpolation.

| point | constrained_pin_transition | related_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|---|
| centre | 0.14304 | 0.39192 | 13.5 | 10.5 | +3.0 |
| centre | 0.14304 | 0.70302 | 49.0 | 46.0 | +3.0 |
| centre | 0.14304 | 1.07634 | 81.5 | 78.0 | +3.5 |
| centre | 0.14304 | 1.5741 | 115.0 | 112.0 | +3.0 |
| centre | 0.14304 | 2.1963 | 150.4 | 147.0 | +3.4 |
| centre | 0.39192 | 1.07634 | 2.5 | 0.5 | +2.0 |
| centre | 0.70302 | 0.14304 | -161.4 | -163.5 | +2.1 |
| centre | 0.70302 | 1.07634 | -65.9 | -68.0 | +2.1 |
| centre | 0.70302 | 2.1963 | 1.0 | -1.0 | +2.0 |
| centre | 1.07634 | 0.14304 | -209.1 | -213.5 | +4.4 |
| centre | 1.5741 | 0.14304 | -255.8 | -263.0 | +7.2 |
| centre | 2.1963 | 0.14304 | -302.9 | -311.5 | +8.6 |
| midpoint of constrained_pin_transition | 0.14304 | 0.0186 | -65.5 | -72.5 | +7.0 |
| midpoint of constrained_pin_transition | 0.14304 | 0.26748 | -3.8 | -8.5 | +4.8 |
| midpoint of constrained_pin_transition | 0.14304 | 0.51636 | 30.8 | 26.5 | +4.2 |
| midpoint of constrained_pin_transition | 0.14304 | 0.88968 | 67.2 | 63.0 | +4.2 |
| midpoint of constrained_pin_transition | 0.14304 | 1.263 | 95.8 | 91.5 | +4.2 |
| midpoint of constrained_pin_transition | 0.14304 | 1.8852 | 134.2 | 130.5 | +3.8 |
| midpoint of constrained_pin_transition | 0.14304 | 2.5074 | 166.5 | 162.5 | +4.0 |
| midpoint of constrained_pin_transition | 0.39192 | 0.0186 | -134.0 | -137.0 | +3.0 |
| midpoint of constrained_pin_transition | 0.39192 | 0.26748 | -80.0 | -83.0 | +3.0 |
| midpoint of constrained_pin_transition | 0.39192 | 0.51636 | -47.2 | -49.5 | +2.3 |
| midpoint of constrained_pin_transition | 0.39192 | 0.88968 | -11.5 | -14.0 | +2.5 |
| midpoint of constrained_pin_transition | 0.39192 | 1.263 | 16.5 | 14.0 | +2.5 |
| midpoint of constrained_pin_transition | 0.39192 | 1.8852 | 55.3 | 52.5 | +2.8 |
| midpoint of constrained_pin_transition | 0.39192 | 2.5074 | 87.5 | 85.0 | +2.5 |
| midpoint of constrained_pin_transition | 0.70302 | 0.0186 | -180.8 | -183.0 | +2.2 |
| midpoint of constrained_pin_transition | 0.70302 | 0.26748 | -142.0 | -145.0 | +3.0 |
| midpoint of constrained_pin_transition | 0.70302 | 0.51636 | -112.7 | -115.0 | +2.3 |
| midpoint of constrained_pin_transition | 0.70302 | 0.88968 | -79.2 | -82.0 | +2.8 |
| midpoint of constrained_pin_transition | 0.70302 | 1.263 | -52.5 | -55.0 | +2.5 |
| midpoint of constrained_pin_transition | 0.70302 | 1.8852 | -15.0 | -17.5 | +2.5 |
| midpoint of constrained_pin_transition | 0.70302 | 2.5074 | 17.0 | 14.5 | +2.5 |
| midpoint of constrained_pin_transition | 1.5741 | 0.88968 | -209.2 | -211.5 | +2.2 |
| midpoint of constrained_pin_transition | 1.5741 | 1.263 | -186.8 | -189.0 | +2.2 |
| midpoint of constrained_pin_transition | 1.5741 | 1.8852 | -152.8 | -155.0 | +2.2 |
| midpoint of constrained_pin_transition | 1.5741 | 2.5074 | -122.5 | -125.0 | +2.5 |
| midpoint of related_pin_transition | 0.0186 | 0.14304 | 10.8 | 17.5 | -6.8 |
| midpoint of related_pin_transition | 0.26748 | 0.14304 | -80.0 | -74.5 | -5.5 |
| midpoint of related_pin_transition | 0.51636 | 0.14304 | -134.0 | -131.5 | -2.5 |
| midpoint of related_pin_transition | 1.263 | 0.14304 | -229.5 | -233.5 | +4.0 |
| midpoint of related_pin_transition | 1.8852 | 0.14304 | -282.0 | -289.0 | +7.0 |
| midpoint of related_pin_transition | 2.5074 | 0.14304 | -323.8 | -332.0 | +8.2 |
| midpoint of related_pin_transition | 0.0186 | 0.39192 | 60.0 | 62.0 | -2.0 |

Added: constrained_pin_transition 0.14304, 0.39192; related_pin_transition 0.14304, 0.39192.

### Round 3, 9 x 9

constrained_pin_transition: 0.0186, 0.14304, 0.26748, 0.39192, 0.51636, 0.88968, 1.263, 1.8852, 2.5074

related_pin_transition: 0.0186, 0.14304, 0.26748, 0.39192, 0.51636, 0.88968, 1.263, 1.8852, 2.5074

Worst cell centre +3.1 ps at constrained_pin_transition 0.70302, related_pin_transition 0.08082.
Worst midpoint of constrained_pin_transition +3.0 ps at constrained_pin_transition 0.70302, related_pin_transition 0.26748.
Worst midpoint of related_pin_transition -2.5 ps at constrained_pin_transition 0.14304, related_pin_transition 0.08082.

9 of 64 centres and 16 of 144 midpoints on grid lines lie more than 2 ps from interpolation.

| point | constrained_pin_transition | related_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|---|
| centre | 0.70302 | 0.08082 | -170.9 | -174.0 | +3.1 |
| centre | 0.70302 | 0.20526 | -151.5 | -154.0 | +2.5 |
| centre | 0.70302 | 0.3297 | -134.1 | -136.5 | +2.4 |
| centre | 0.70302 | 0.45414 | -119.5 | -122.0 | +2.5 |
| centre | 0.70302 | 1.07634 | -65.9 | -68.0 | +2.1 |
| centre | 0.70302 | 2.1963 | 1.0 | -1.0 | +2.0 |
| centre | 1.5741 | 0.08082 | -259.4 | -262.0 | +2.6 |
| centre | 1.5741 | 0.20526 | -257.6 | -260.5 | +2.9 |
| centre | 2.1963 | 0.20526 | -310.5 | -313.0 | +2.5 |
| midpoint of constrained_pin_transition | 0.70302 | 0.0186 | -180.8 | -183.0 | +2.2 |
| midpoint of constrained_pin_transition | 0.70302 | 0.14304 | -161.0 | -163.5 | +2.5 |
| midpoint of constrained_pin_transition | 0.70302 | 0.26748 | -142.0 | -145.0 | +3.0 |
| midpoint of constrained_pin_transition | 0.70302 | 0.39192 | -126.2 | -129.0 | +2.8 |
| midpoint of constrained_pin_transition | 0.70302 | 0.51636 | -112.7 | -115.0 | +2.3 |
| midpoint of constrained_pin_transition | 0.70302 | 0.88968 | -79.2 | -82.0 | +2.8 |
| midpoint of constrained_pin_transition | 0.70302 | 1.263 | -52.5 | -55.0 | +2.5 |
| midpoint of constrained_pin_transition | 0.70302 | 1.8852 | -15.0 | -17.5 | +2.5 |
| midpoint of constrained_pin_transition | 0.70302 | 2.5074 | 17.0 | 14.5 | +2.5 |
| midpoint of constrained_pin_transition | 1.5741 | 0.39192 | -244.0 | -246.5 | +2.5 |
| midpoint of constrained_pin_transition | 1.5741 | 0.88968 | -209.2 | -211.5 | +2.2 |
| midpoint of constrained_pin_transition | 1.5741 | 1.263 | -186.8 | -189.0 | +2.2 |
| midpoint of constrained_pin_transition | 1.5741 | 1.8852 | -152.8 | -155.0 | +2.2 |
| midpoint of constrained_pin_transition | 1.5741 | 2.5074 | -122.5 | -125.0 | +2.5 |
| midpoint of related_pin_transition | 0.0186 | 0.08082 | -1.7 | 0.5 | -2.2 |
| midpoint of related_pin_transition | 0.14304 | 0.08082 | -53.0 | -50.5 | -2.5 |

Left out of the Liberty: worst cell centre +3.1 ps and worst edge midpoint +3.0 ps (constrained_pin_transition) with 9 x 9 points, the most an axis may hold is 9, and no added point could make room.
