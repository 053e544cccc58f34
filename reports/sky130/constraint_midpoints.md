# Constraint grids of sky130_fd_sc_hd__dfrtp_4

Made by `ocflop --build build/refine2-sky130 midpoints --kit sky130 --jobs 3 --report reports/sky130/constraint_midpoints.md --write-kit` at commit da576fc on 2026-12-21.

Each round bisects the centre of every new cell of a table and compares it with what STA reads there, bilinear interpolation of the cell's corners. Where a centre lies more than 2 ps off, the four midpoints of the cell's edges are bisected too, and the interval whose split alone brings the centre nearer to interpolation gains its midpoint, up to 9 points an axis. The next round checks the new cells. When both axes are full, an added point whose two cells merge within 2 ps makes room for the wanted one, at most 4 times a table. The kit's own points come from the same deck as in `ocflop char`, every other entry from a search bracketed by interpolation. Times are in ps and slews in ns. The difference is the interpolated value less the simulated one.

## DR-QR: setup_rising rise_constraint

### Round 1, 3 x 3

related_pin_transition: 0.01, 0.5, 1.5

constrained_pin_transition: 0.01, 0.5, 1.5

Worst cell centre +12.2 ps at related_pin_transition 0.255, constrained_pin_transition 1. 3 of 4 centres lie more than 2 ps from interpolation.

| related_pin_transition | constrained_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|
| 0.255 | 0.255 | 90.9 | 86.0 | +4.9 |
| 0.255 | 1 | 179.8 | 167.5 | +12.2 |
| 1 | 0.255 | 48.1 | 56.0 | -7.9 |

Added: related_pin_transition 0.255; constrained_pin_transition 0.255.

### Round 2, 4 x 4

related_pin_transition: 0.01, 0.255, 0.5, 1.5

constrained_pin_transition: 0.01, 0.255, 0.5, 1.5

Worst cell centre +8.4 ps at related_pin_transition 0.1325, constrained_pin_transition 0.3775. 5 of 9 centres lie more than 2 ps from interpolation.

| related_pin_transition | constrained_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|
| 0.1325 | 0.1325 | 80.0 | 75.0 | +5.0 |
| 0.1325 | 0.3775 | 134.9 | 126.5 | +8.4 |
| 0.3775 | 0.1325 | 43.1 | 47.5 | -4.4 |
| 0.3775 | 1 | 146.2 | 154.5 | -8.2 |
| 1 | 0.3775 | 80.8 | 76.0 | +4.8 |

Added: related_pin_transition 0.1325, 1; constrained_pin_transition 0.1325, 1.

### Round 3, 6 x 6

related_pin_transition: 0.01, 0.1325, 0.255, 0.5, 1, 1.5

constrained_pin_transition: 0.01, 0.1325, 0.255, 0.5, 1, 1.5

Worst cell centre -2.5 ps at related_pin_transition 1.25, constrained_pin_transition 0.75. 2 of 25 centres lie more than 2 ps from interpolation.

| related_pin_transition | constrained_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|
| 0.07125 | 0.07125 | 73.6 | 71.5 | +2.1 |
| 1.25 | 0.75 | 111.5 | 114.0 | -2.5 |

Added: related_pin_transition 0.07125; constrained_pin_transition 0.75.

### Round 4, 7 x 7

related_pin_transition: 0.01, 0.07125, 0.1325, 0.255, 0.5, 1, 1.5

constrained_pin_transition: 0.01, 0.1325, 0.255, 0.5, 0.75, 1, 1.5

Worst cell centre +2.2 ps at related_pin_transition 0.75, constrained_pin_transition 0.875. 1 of 36 centres lie more than 2 ps from interpolation.

| related_pin_transition | constrained_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|
| 0.75 | 0.875 | 129.8 | 127.5 | +2.2 |

Added: related_pin_transition 0.75; constrained_pin_transition none.

### Round 5, 8 x 7

related_pin_transition: 0.01, 0.07125, 0.1325, 0.255, 0.5, 0.75, 1, 1.5

constrained_pin_transition: 0.01, 0.1325, 0.255, 0.5, 0.75, 1, 1.5

Worst cell centre -2.0 ps at related_pin_transition 0.040625, constrained_pin_transition 0.3775. 0 of 42 centres lie more than 2 ps from interpolation.

### Final grid, 8 x 7

| related_pin_transition | constrained_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|
| 0.040625 | 0.07125 | 81.1 | 81.5 | -0.4 |
| 0.040625 | 0.19375 | 116.9 | 117.5 | -0.6 |
| 0.040625 | 0.3775 | 153.5 | 155.5 | -2.0 |
| 0.040625 | 0.625 | 188.9 | 190.0 | -1.1 |
| 0.040625 | 0.875 | 213.6 | 214.5 | -0.9 |
| 0.040625 | 1.25 | 237.1 | 239.0 | -1.9 |
| 0.101875 | 0.07125 | 62.2 | 63.0 | -0.8 |
| 0.101875 | 0.19375 | 97.6 | 98.0 | -0.4 |
| 0.101875 | 0.3775 | 133.2 | 134.5 | -1.2 |
| 0.101875 | 0.625 | 167.8 | 168.0 | -0.2 |
| 0.101875 | 0.875 | 191.9 | 191.5 | +0.4 |
| 0.101875 | 1.25 | 214.8 | 216.0 | -1.2 |
| 0.19375 | 0.07125 | 46.1 | 46.5 | -0.4 |
| 0.19375 | 0.19375 | 80.8 | 80.5 | +0.2 |
| 0.19375 | 0.3775 | 114.6 | 115.0 | -0.4 |
| 0.19375 | 0.625 | 147.4 | 146.5 | +0.9 |
| 0.19375 | 0.875 | 170.2 | 169.0 | +1.2 |
| 0.19375 | 1.25 | 191.9 | 191.5 | +0.4 |
| 0.3775 | 0.07125 | 29.1 | 29.5 | -0.4 |
| 0.3775 | 0.19375 | 63.0 | 62.5 | +0.5 |
| 0.3775 | 0.3775 | 95.4 | 96.0 | -0.6 |
| 0.3775 | 0.625 | 126.4 | 125.5 | +0.9 |
| 0.3775 | 0.875 | 147.8 | 146.0 | +1.8 |
| 0.3775 | 1.25 | 167.6 | 167.0 | +0.6 |
| 0.625 | 0.07125 | 16.8 | 18.0 | -1.2 |
| 0.625 | 0.19375 | 50.0 | 50.5 | -0.5 |
| 0.625 | 0.3775 | 81.6 | 83.0 | -1.4 |
| 0.625 | 0.625 | 111.5 | 112.0 | -0.5 |
| 0.625 | 0.875 | 131.9 | 131.5 | +0.4 |
| 0.625 | 1.25 | 150.5 | 151.5 | -1.0 |
| 0.875 | 0.07125 | 11.4 | 12.5 | -1.1 |
| 0.875 | 0.19375 | 44.1 | 44.5 | -0.4 |
| 0.875 | 0.3775 | 75.4 | 77.0 | -1.6 |
| 0.875 | 0.625 | 104.8 | 105.5 | -0.8 |
| 0.875 | 0.875 | 124.6 | 125.0 | -0.4 |
| 0.875 | 1.25 | 142.6 | 144.0 | -1.4 |
| 1.25 | 0.07125 | 11.5 | 12.0 | -0.5 |
| 1.25 | 0.19375 | 43.6 | 43.5 | +0.1 |
| 1.25 | 0.3775 | 74.5 | 75.5 | -1.0 |
| 1.25 | 0.625 | 103.6 | 103.5 | +0.1 |
| 1.25 | 0.875 | 123.1 | 122.5 | +0.6 |
| 1.25 | 1.25 | 140.6 | 141.0 | -0.4 |

Worst cell centre -2.0 ps at related_pin_transition 0.040625, constrained_pin_transition 0.3775.

## DR-QF: hold_rising rise_constraint

### Round 1, 3 x 3

related_pin_transition: 0.01, 0.5, 1.5

constrained_pin_transition: 0.01, 0.5, 1.5

Worst cell centre +8.5 ps at related_pin_transition 1, constrained_pin_transition 0.255. 3 of 4 centres lie more than 2 ps from interpolation.

| related_pin_transition | constrained_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|
| 0.255 | 1 | -131.8 | -125.5 | -6.2 |
| 1 | 0.255 | -24.5 | -33.0 | +8.5 |
| 1 | 1 | -95.1 | -98.0 | +2.9 |

Added: related_pin_transition 0.255; constrained_pin_transition 0.255, 1.

### Round 2, 4 x 5

related_pin_transition: 0.01, 0.255, 0.5, 1.5

constrained_pin_transition: 0.01, 0.255, 0.5, 1, 1.5

Worst cell centre -7.2 ps at related_pin_transition 0.1325, constrained_pin_transition 1.25. 7 of 12 centres lie more than 2 ps from interpolation.

| related_pin_transition | constrained_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|
| 0.1325 | 0.3775 | -98.9 | -93.0 | -5.9 |
| 0.1325 | 0.75 | -133.1 | -128.0 | -5.1 |
| 0.1325 | 1.25 | -157.8 | -150.5 | -7.2 |
| 0.3775 | 0.1325 | -19.3 | -24.5 | +5.2 |
| 1 | 0.3775 | -55.9 | -51.0 | -4.9 |
| 1 | 0.75 | -88.4 | -85.0 | -3.4 |
| 1 | 1.25 | -111.8 | -106.0 | -5.8 |

Added: related_pin_transition 0.1325, 1; constrained_pin_transition 0.1325.

### Round 3, 6 x 6

related_pin_transition: 0.01, 0.1325, 0.255, 0.5, 1, 1.5

constrained_pin_transition: 0.01, 0.1325, 0.255, 0.5, 1, 1.5

Worst cell centre +2.6 ps at related_pin_transition 0.19375, constrained_pin_transition 0.75. 2 of 25 centres lie more than 2 ps from interpolation.

| related_pin_transition | constrained_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|
| 0.19375 | 0.75 | -116.4 | -119.0 | +2.6 |
| 1.25 | 0.75 | -83.2 | -85.5 | +2.2 |

Added: related_pin_transition none; constrained_pin_transition 0.75.

### Round 4, 6 x 7

related_pin_transition: 0.01, 0.1325, 0.255, 0.5, 1, 1.5

constrained_pin_transition: 0.01, 0.1325, 0.255, 0.5, 0.75, 1, 1.5

Worst cell centre -2.2 ps at related_pin_transition 0.07125, constrained_pin_transition 0.875. 2 of 30 centres lie more than 2 ps from interpolation.

| related_pin_transition | constrained_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|
| 0.07125 | 0.875 | -151.8 | -149.5 | -2.2 |
| 0.75 | 0.875 | -96.6 | -94.5 | -2.1 |

Added: related_pin_transition 0.07125, 0.75; constrained_pin_transition none.

### Round 5, 8 x 7

related_pin_transition: 0.01, 0.07125, 0.1325, 0.255, 0.5, 0.75, 1, 1.5

constrained_pin_transition: 0.01, 0.1325, 0.255, 0.5, 0.75, 1, 1.5

Worst cell centre +1.6 ps at related_pin_transition 0.875, constrained_pin_transition 0.3775. 0 of 42 centres lie more than 2 ps from interpolation.

### Final grid, 8 x 7

| related_pin_transition | constrained_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|
| 0.040625 | 0.07125 | -49.1 | -50.0 | +0.9 |
| 0.040625 | 0.19375 | -82.5 | -83.0 | +0.5 |
| 0.040625 | 0.3775 | -112.8 | -114.0 | +1.2 |
| 0.040625 | 0.625 | -140.6 | -141.0 | +0.4 |
| 0.040625 | 0.875 | -158.6 | -158.5 | -0.1 |
| 0.040625 | 1.25 | -173.0 | -174.0 | +1.0 |
| 0.101875 | 0.07125 | -34.5 | -36.0 | +1.5 |
| 0.101875 | 0.19375 | -67.6 | -68.5 | +0.9 |
| 0.101875 | 0.3775 | -97.0 | -98.5 | +1.5 |
| 0.101875 | 0.625 | -124.1 | -124.5 | +0.4 |
| 0.101875 | 0.875 | -141.6 | -141.5 | -0.1 |
| 0.101875 | 1.25 | -155.8 | -157.0 | +1.2 |
| 0.19375 | 0.07125 | -21.5 | -22.5 | +1.0 |
| 0.19375 | 0.19375 | -54.2 | -54.5 | +0.2 |
| 0.19375 | 0.3775 | -83.1 | -84.5 | +1.4 |
| 0.19375 | 0.625 | -109.6 | -109.5 | -0.1 |
| 0.19375 | 0.875 | -126.8 | -126.5 | -0.2 |
| 0.19375 | 1.25 | -140.5 | -141.0 | +0.5 |
| 0.3775 | 0.07125 | -6.5 | -7.0 | +0.5 |
| 0.3775 | 0.19375 | -38.8 | -38.5 | -0.2 |
| 0.3775 | 0.3775 | -67.4 | -68.0 | +0.6 |
| 0.3775 | 0.625 | -93.4 | -93.0 | -0.4 |
| 0.3775 | 0.875 | -110.2 | -109.0 | -1.2 |
| 0.3775 | 1.25 | -123.8 | -123.5 | -0.3 |
| 0.625 | 0.07125 | 4.9 | 4.0 | +0.9 |
| 0.625 | 0.19375 | -26.9 | -27.5 | +0.6 |
| 0.625 | 0.3775 | -55.5 | -57.0 | +1.5 |
| 0.625 | 0.625 | -81.2 | -81.5 | +0.2 |
| 0.625 | 0.875 | -97.9 | -97.5 | -0.4 |
| 0.625 | 1.25 | -111.2 | -112.0 | +0.8 |
| 0.875 | 0.07125 | 9.6 | 8.5 | +1.1 |
| 0.875 | 0.19375 | -21.6 | -22.5 | +0.9 |
| 0.875 | 0.3775 | -50.4 | -52.0 | +1.6 |
| 0.875 | 0.625 | -76.2 | -77.0 | +0.8 |
| 0.875 | 0.875 | -92.8 | -93.0 | +0.2 |
| 0.875 | 1.25 | -106.0 | -107.0 | +1.0 |
| 1.25 | 0.07125 | 8.9 | 8.0 | +0.9 |
| 1.25 | 0.19375 | -22.0 | -22.0 | +0.0 |
| 1.25 | 0.3775 | -50.8 | -52.0 | +1.2 |
| 1.25 | 0.625 | -76.8 | -76.5 | -0.2 |
| 1.25 | 0.875 | -93.2 | -92.5 | -0.8 |
| 1.25 | 1.25 | -106.5 | -107.0 | +0.5 |

Worst cell centre +1.6 ps at related_pin_transition 0.875, constrained_pin_transition 0.3775.

## DF-QF: setup_rising fall_constraint

### Round 1, 3 x 3

related_pin_transition: 0.01, 0.5, 1.5

constrained_pin_transition: 0.01, 0.5, 1.5

Worst cell centre +12.2 ps at related_pin_transition 0.255, constrained_pin_transition 0.255. 3 of 4 centres lie more than 2 ps from interpolation.

| related_pin_transition | constrained_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|
| 0.255 | 0.255 | 167.2 | 155.0 | +12.2 |
| 1 | 0.255 | 80.5 | 75.0 | +5.5 |
| 1 | 1 | 349.0 | 352.5 | -3.5 |

Added: related_pin_transition 0.255, 1; constrained_pin_transition 1.

### Round 2, 5 x 4

related_pin_transition: 0.01, 0.255, 0.5, 1, 1.5

constrained_pin_transition: 0.01, 0.5, 1, 1.5

Worst cell centre -3.4 ps at related_pin_transition 1.25, constrained_pin_transition 0.255. 5 of 12 centres lie more than 2 ps from interpolation.

| related_pin_transition | constrained_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|
| 0.1325 | 0.255 | 186.2 | 183.5 | +2.8 |
| 0.1325 | 1.25 | 552.1 | 549.0 | +3.1 |
| 0.3775 | 0.75 | 331.1 | 334.0 | -2.9 |
| 1.25 | 0.255 | 58.1 | 61.5 | -3.4 |
| 1.25 | 0.75 | 252.0 | 255.0 | -3.0 |

Added: related_pin_transition 0.1325; constrained_pin_transition 0.255, 0.75.

### Round 3, 6 x 6

related_pin_transition: 0.01, 0.1325, 0.255, 0.5, 1, 1.5

constrained_pin_transition: 0.01, 0.255, 0.5, 0.75, 1, 1.5

Worst cell centre +3.8 ps at related_pin_transition 0.75, constrained_pin_transition 0.1325. 8 of 25 centres lie more than 2 ps from interpolation.

| related_pin_transition | constrained_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|
| 0.07125 | 0.1325 | 146.2 | 143.0 | +3.2 |
| 0.19375 | 0.1325 | 113.2 | 110.5 | +2.8 |
| 0.3775 | 0.1325 | 80.9 | 77.5 | +3.4 |
| 0.75 | 0.1325 | 40.8 | 37.0 | +3.8 |
| 0.75 | 0.3775 | 147.9 | 145.5 | +2.4 |
| 0.75 | 0.625 | 246.1 | 244.0 | +2.1 |
| 0.75 | 0.875 | 334.6 | 331.5 | +3.1 |
| 1.25 | 0.1325 | 7.6 | 5.5 | +2.1 |

Added: related_pin_transition 0.3775, 0.75, 1.25; constrained_pin_transition 0.1325.

### Round 4, 9 x 7

related_pin_transition: 0.01, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5

constrained_pin_transition: 0.01, 0.1325, 0.255, 0.5, 0.75, 1, 1.5

Worst cell centre +2.8 ps at related_pin_transition 0.07125, constrained_pin_transition 0.07125. 5 of 48 centres lie more than 2 ps from interpolation.

| related_pin_transition | constrained_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|
| 0.07125 | 0.07125 | 117.2 | 114.5 | +2.8 |
| 0.19375 | 0.07125 | 84.5 | 82.0 | +2.5 |
| 0.31625 | 1.25 | 503.8 | 506.0 | -2.2 |
| 0.43875 | 1.25 | 483.2 | 485.5 | -2.3 |
| 1.375 | 1.25 | 405.4 | 407.5 | -2.1 |

Added: related_pin_transition none; constrained_pin_transition 0.07125, 1.25.

### Round 5, 9 x 9

related_pin_transition: 0.01, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5

constrained_pin_transition: 0.01, 0.07125, 0.1325, 0.255, 0.5, 0.75, 1, 1.25, 1.5

Worst cell centre +2.1 ps at related_pin_transition 0.07125, constrained_pin_transition 0.040625. 1 of 64 centres lie more than 2 ps from interpolation.

| related_pin_transition | constrained_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|
| 0.07125 | 0.040625 | 103.1 | 101.0 | +2.1 |

Left out of the Liberty: worst cell centre +2.1 ps with 9 x 9 points, the most an axis may hold is 9, and no added point could make room.

## DF-QR: hold_rising fall_constraint

### Round 1, 3 x 3

related_pin_transition: 0.01, 0.5, 1.5

constrained_pin_transition: 0.01, 0.5, 1.5

Worst cell centre -6.9 ps at related_pin_transition 0.255, constrained_pin_transition 0.255. 4 of 4 centres lie more than 2 ps from interpolation.

| related_pin_transition | constrained_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|
| 0.255 | 0.255 | -78.4 | -71.5 | -6.9 |
| 0.255 | 1 | -310.2 | -314.0 | +3.8 |
| 1 | 0.255 | 4.9 | 7.5 | -2.6 |
| 1 | 1 | -233.8 | -237.0 | +3.2 |

Added: related_pin_transition 0.255, 1; constrained_pin_transition 1.

### Round 2, 5 x 4

related_pin_transition: 0.01, 0.255, 0.5, 1, 1.5

constrained_pin_transition: 0.01, 0.5, 1, 1.5

Worst cell centre +6.1 ps at related_pin_transition 1.25, constrained_pin_transition 0.255. 6 of 12 centres lie more than 2 ps from interpolation.

| related_pin_transition | constrained_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|
| 0.1325 | 0.255 | -96.9 | -99.0 | +2.1 |
| 0.3775 | 0.255 | -45.5 | -51.5 | +6.0 |
| 0.3775 | 0.75 | -221.5 | -224.5 | +3.0 |
| 0.75 | 0.255 | -5.8 | -10.5 | +4.8 |
| 1.25 | 0.255 | 26.1 | 20.0 | +6.1 |
| 1.25 | 0.75 | -150.0 | -153.0 | +3.0 |

Added: related_pin_transition none; constrained_pin_transition 0.255, 0.75.

### Round 3, 5 x 6

related_pin_transition: 0.01, 0.255, 0.5, 1, 1.5

constrained_pin_transition: 0.01, 0.255, 0.5, 0.75, 1, 1.5

Worst cell centre -5.1 ps at related_pin_transition 0.1325, constrained_pin_transition 0.1325. 7 of 20 centres lie more than 2 ps from interpolation.

| related_pin_transition | constrained_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|
| 0.1325 | 0.1325 | -50.6 | -45.5 | -5.1 |
| 0.1325 | 0.3775 | -151.0 | -148.5 | -2.5 |
| 0.1325 | 0.625 | -236.1 | -233.0 | -3.1 |
| 0.1325 | 0.875 | -308.9 | -306.0 | -2.9 |
| 0.75 | 0.1325 | 40.9 | 43.5 | -2.6 |
| 0.75 | 0.625 | -147.1 | -145.0 | -2.1 |
| 0.75 | 0.875 | -222.6 | -220.0 | -2.6 |

Added: related_pin_transition 0.1325, 0.75; constrained_pin_transition none.

### Round 4, 7 x 6

related_pin_transition: 0.01, 0.1325, 0.255, 0.5, 0.75, 1, 1.5

constrained_pin_transition: 0.01, 0.255, 0.5, 0.75, 1, 1.5

Worst cell centre +2.0 ps at related_pin_transition 0.19375, constrained_pin_transition 1.25. 0 of 30 centres lie more than 2 ps from interpolation.

### Final grid, 7 x 6

| related_pin_transition | constrained_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|
| 0.07125 | 0.1325 | -64.8 | -63.5 | -1.3 |
| 0.07125 | 0.3775 | -164.8 | -166.5 | +1.8 |
| 0.07125 | 0.625 | -249.6 | -250.0 | +0.4 |
| 0.07125 | 0.875 | -321.8 | -321.5 | -0.2 |
| 0.07125 | 1.25 | -411.4 | -412.5 | +1.1 |
| 0.19375 | 0.1325 | -31.6 | -31.0 | -0.6 |
| 0.19375 | 0.3775 | -131.8 | -133.0 | +1.2 |
| 0.19375 | 0.625 | -217.8 | -218.0 | +0.2 |
| 0.19375 | 0.875 | -291.9 | -292.0 | +0.1 |
| 0.19375 | 1.25 | -386.0 | -388.0 | +2.0 |
| 0.3775 | 0.1325 | 1.1 | 2.0 | -0.9 |
| 0.3775 | 0.3775 | -99.9 | -100.5 | +0.6 |
| 0.3775 | 0.625 | -186.4 | -186.0 | -0.4 |
| 0.3775 | 0.875 | -261.4 | -260.5 | -0.9 |
| 0.3775 | 1.25 | -357.9 | -358.5 | +0.6 |
| 0.625 | 0.1325 | 32.1 | 32.0 | +0.1 |
| 0.625 | 0.3775 | -69.4 | -70.5 | +1.1 |
| 0.625 | 0.625 | -156.0 | -156.5 | +0.5 |
| 0.625 | 0.875 | -231.5 | -231.5 | +0.0 |
| 0.625 | 1.25 | -329.2 | -330.5 | +1.2 |
| 0.875 | 0.1325 | 53.2 | 53.0 | +0.2 |
| 0.875 | 0.3775 | -48.0 | -49.5 | +1.5 |
| 0.875 | 0.625 | -134.6 | -135.5 | +0.9 |
| 0.875 | 0.875 | -210.4 | -210.5 | +0.1 |
| 0.875 | 1.25 | -308.6 | -310.5 | +1.9 |
| 1.25 | 0.1325 | 72.5 | 73.5 | -1.0 |
| 1.25 | 0.3775 | -27.9 | -28.5 | +0.6 |
| 1.25 | 0.625 | -114.4 | -114.0 | -0.4 |
| 1.25 | 0.875 | -190.1 | -189.5 | -0.6 |
| 1.25 | 1.25 | -288.6 | -289.5 | +0.9 |

Worst cell centre +2.0 ps at related_pin_transition 0.19375, constrained_pin_transition 1.25.
