# Constraint grids of sky130_fd_sc_hd__dfrtp_4

Made by `ocflop --build build/refine3-sky130 midpoints --kit sky130 --jobs 4 --report reports/sky130/constraint_midpoints.md --write-kit` at commit d06b882 on 2026-12-21.

Each round bisects every cell centre of a table and the midpoint of every interval on every grid line, and compares each with what STA reads there, bilinear interpolation of the grid. A point "midpoint of X" halves an interval of the slew X on a grid line of the other slew. Where a midpoint lies more than 2 ps off, its interval gains that midpoint. Where a centre lies more than 2 ps off while its four edge midpoints pass, the axis whose two edge midpoints lie further off on average gains the midpoint of the cell's interval, or the other axis when that one holds 9 points, the most an axis may hold. The next round judges the new grid. When no axis can take a wanted point, an added point whose two intervals merge within 2 ps at the merged centres and midpoints makes room for it, at most 4 times a table. The kit's own points come from the same deck as in `ocflop char`, every other entry from a search bracketed by interpolation. Times are in ps and slews in ns. The difference is the interpolated value less the simulated one.

## DR-QR: setup_rising rise_constraint

### Round 1, 3 x 3

related_pin_transition: 0.01, 0.5, 1.5

constrained_pin_transition: 0.01, 0.5, 1.5

Worst cell centre +12.2 ps at related_pin_transition 0.255, constrained_pin_transition 1.
Worst midpoint of related_pin_transition +23.5 ps at related_pin_transition 0.255, constrained_pin_transition 1.5.
Worst midpoint of constrained_pin_transition -15.5 ps at related_pin_transition 0.5, constrained_pin_transition 0.255.

3 of 4 centres and 12 of 12 midpoints on grid lines lie more than 2 ps from interpolation.

| point | related_pin_transition | constrained_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|---|
| centre | 0.255 | 0.255 | 90.9 | 86.0 | +4.9 |
| centre | 0.255 | 1 | 179.8 | 167.5 | +12.2 |
| centre | 1 | 0.255 | 48.1 | 56.0 | -7.9 |
| midpoint of related_pin_transition | 0.255 | 0.01 | 36.8 | 17.5 | +19.2 |
| midpoint of related_pin_transition | 0.255 | 0.5 | 145.0 | 123.5 | +21.5 |
| midpoint of related_pin_transition | 0.255 | 1.5 | 214.5 | 191.0 | +23.5 |
| midpoint of related_pin_transition | 1 | 0.01 | -2.2 | -9.0 | +6.8 |
| midpoint of related_pin_transition | 1 | 0.5 | 98.5 | 91.0 | +7.5 |
| midpoint of related_pin_transition | 1 | 1.5 | 158.5 | 150.0 | +8.5 |
| midpoint of constrained_pin_transition | 0.01 | 0.255 | 129.2 | 144.0 | -14.8 |
| midpoint of constrained_pin_transition | 0.5 | 0.255 | 52.5 | 68.0 | -15.5 |
| midpoint of constrained_pin_transition | 1.5 | 0.255 | 43.8 | 58.0 | -14.2 |
| midpoint of constrained_pin_transition | 0.01 | 1 | 224.2 | 236.0 | -11.8 |
| midpoint of constrained_pin_transition | 0.5 | 1 | 135.2 | 145.5 | -10.2 |
| midpoint of constrained_pin_transition | 1.5 | 1 | 121.8 | 131.5 | -9.8 |

Added: related_pin_transition 0.255, 1; constrained_pin_transition 0.255, 1.

### Round 2, 5 x 5

related_pin_transition: 0.01, 0.255, 0.5, 1, 1.5

constrained_pin_transition: 0.01, 0.255, 0.5, 1, 1.5

Worst cell centre +8.4 ps at related_pin_transition 0.1325, constrained_pin_transition 0.3775.
Worst midpoint of related_pin_transition +10.5 ps at related_pin_transition 0.1325, constrained_pin_transition 0.255.
Worst midpoint of constrained_pin_transition -6.0 ps at related_pin_transition 0.5, constrained_pin_transition 0.1325.

8 of 16 centres and 25 of 40 midpoints on grid lines lie more than 2 ps from interpolation.

| point | related_pin_transition | constrained_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|---|
| centre | 0.1325 | 0.1325 | 80.0 | 75.0 | +5.0 |
| centre | 0.1325 | 0.3775 | 134.9 | 126.5 | +8.4 |
| centre | 0.1325 | 0.75 | 178.2 | 172.0 | +6.2 |
| centre | 0.1325 | 1.25 | 214.2 | 206.5 | +7.8 |
| centre | 0.3775 | 0.1325 | 43.1 | 47.5 | -4.4 |
| centre | 0.75 | 0.1325 | 29.0 | 32.0 | -3.0 |
| centre | 1.25 | 0.1325 | 24.9 | 29.0 | -4.1 |
| centre | 1.25 | 0.75 | 111.5 | 114.0 | -2.5 |
| midpoint of related_pin_transition | 0.1325 | 0.01 | 45.0 | 34.5 | +10.5 |
| midpoint of related_pin_transition | 0.1325 | 0.255 | 115.0 | 104.5 | +10.5 |
| midpoint of related_pin_transition | 0.1325 | 0.5 | 154.8 | 144.5 | +10.2 |
| midpoint of related_pin_transition | 0.1325 | 1 | 201.8 | 192.0 | +9.8 |
| midpoint of related_pin_transition | 0.1325 | 1.5 | 226.8 | 217.0 | +9.8 |
| midpoint of related_pin_transition | 0.3775 | 1.5 | 178.8 | 176.0 | +2.8 |
| midpoint of related_pin_transition | 0.75 | 0.01 | -4.0 | -6.5 | +2.5 |
| midpoint of related_pin_transition | 0.75 | 0.255 | 62.0 | 59.5 | +2.5 |
| midpoint of related_pin_transition | 0.75 | 0.5 | 97.5 | 95.0 | +2.5 |
| midpoint of related_pin_transition | 0.75 | 1 | 138.0 | 135.0 | +3.0 |
| midpoint of related_pin_transition | 0.75 | 1.5 | 158.2 | 155.0 | +3.2 |
| midpoint of constrained_pin_transition | 0.01 | 0.1325 | 108.2 | 112.5 | -4.2 |
| midpoint of constrained_pin_transition | 0.255 | 0.1325 | 51.8 | 57.5 | -5.7 |
| midpoint of constrained_pin_transition | 0.5 | 0.1325 | 34.5 | 40.5 | -6.0 |
| midpoint of constrained_pin_transition | 1 | 0.1325 | 23.5 | 29.0 | -5.5 |
| midpoint of constrained_pin_transition | 1.5 | 0.1325 | 26.3 | 31.5 | -5.2 |
| midpoint of constrained_pin_transition | 0.255 | 0.3775 | 104.8 | 107.0 | -2.2 |
| midpoint of constrained_pin_transition | 0.5 | 0.3775 | 86.0 | 88.5 | -2.5 |
| midpoint of constrained_pin_transition | 1 | 0.3775 | 73.5 | 76.0 | -2.5 |
| midpoint of constrained_pin_transition | 1.5 | 0.3775 | 75.5 | 78.0 | -2.5 |
| midpoint of constrained_pin_transition | 0.01 | 0.75 | 211.0 | 215.0 | -4.0 |
| midpoint of constrained_pin_transition | 0.255 | 0.75 | 145.5 | 149.5 | -4.0 |
| midpoint of constrained_pin_transition | 0.5 | 0.75 | 124.8 | 128.5 | -3.8 |
| midpoint of constrained_pin_transition | 1 | 0.75 | 110.8 | 114.5 | -3.8 |
| midpoint of constrained_pin_transition | 1.5 | 0.75 | 112.2 | 116.0 | -3.8 |

Added: related_pin_transition 0.1325, 0.3775, 0.75; constrained_pin_transition 0.1325, 0.3775, 0.75.

### Round 3, 8 x 8

related_pin_transition: 0.01, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.5

constrained_pin_transition: 0.01, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.5

Worst cell centre +2.1 ps at related_pin_transition 0.07125, constrained_pin_transition 0.07125.
Worst midpoint of related_pin_transition +4.0 ps at related_pin_transition 0.07125, constrained_pin_transition 0.01.
Worst midpoint of constrained_pin_transition -2.0 ps at related_pin_transition 0.255, constrained_pin_transition 0.07125.

1 of 49 centres and 9 of 112 midpoints on grid lines lie more than 2 ps from interpolation.

| point | related_pin_transition | constrained_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|---|
| centre | 0.07125 | 0.07125 | 73.6 | 71.5 | +2.1 |
| midpoint of related_pin_transition | 0.07125 | 0.01 | 53.5 | 49.5 | +4.0 |
| midpoint of related_pin_transition | 0.07125 | 0.1325 | 93.8 | 90.0 | +3.8 |
| midpoint of related_pin_transition | 0.07125 | 0.255 | 124.2 | 121.0 | +3.2 |
| midpoint of related_pin_transition | 0.07125 | 0.3775 | 146.8 | 144.0 | +2.8 |
| midpoint of related_pin_transition | 0.07125 | 0.5 | 165.2 | 163.0 | +2.2 |
| midpoint of related_pin_transition | 0.19375 | 0.75 | 160.8 | 158.5 | +2.2 |
| midpoint of related_pin_transition | 0.19375 | 1 | 179.8 | 177.5 | +2.2 |
| midpoint of constrained_pin_transition | 0.255 | 0.07125 | 37.5 | 39.5 | -2.0 |
| midpoint of constrained_pin_transition | 0.3775 | 0.07125 | 27.5 | 29.5 | -2.0 |

Added: related_pin_transition 0.07125; constrained_pin_transition 0.07125.

### Round 4, 9 x 9

related_pin_transition: 0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.5

constrained_pin_transition: 0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.5

Worst cell centre -1.9 ps at related_pin_transition 0.040625, constrained_pin_transition 1.25.
Worst midpoint of related_pin_transition +2.2 ps at related_pin_transition 0.19375, constrained_pin_transition 0.75.
Worst midpoint of constrained_pin_transition -2.0 ps at related_pin_transition 0.07125, constrained_pin_transition 1.25.

0 of 64 centres and 2 of 144 midpoints on grid lines lie more than 2 ps from interpolation.

| point | related_pin_transition | constrained_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|---|
| midpoint of related_pin_transition | 0.19375 | 0.75 | 160.8 | 158.5 | +2.2 |
| midpoint of related_pin_transition | 0.19375 | 1 | 179.8 | 177.5 | +2.2 |

Left out of the Liberty: worst cell centre -1.9 ps and worst edge midpoint +2.2 ps (related_pin_transition) with 9 x 9 points, the most an axis may hold is 9, and no added point could make room.

## DR-QF: hold_rising rise_constraint

### Round 1, 3 x 3

related_pin_transition: 0.01, 0.5, 1.5

constrained_pin_transition: 0.01, 0.5, 1.5

Worst cell centre +8.5 ps at related_pin_transition 1, constrained_pin_transition 0.255.
Worst midpoint of related_pin_transition -17.2 ps at related_pin_transition 0.255, constrained_pin_transition 1.5.
Worst midpoint of constrained_pin_transition +16.2 ps at related_pin_transition 0.01, constrained_pin_transition 0.255.

3 of 4 centres and 12 of 12 midpoints on grid lines lie more than 2 ps from interpolation.

| point | related_pin_transition | constrained_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|---|
| centre | 0.255 | 1 | -131.8 | -125.5 | -6.2 |
| centre | 1 | 0.255 | -24.5 | -33.0 | +8.5 |
| centre | 1 | 1 | -95.1 | -98.0 | +2.9 |
| midpoint of related_pin_transition | 0.255 | 0.01 | -8.8 | 5.5 | -14.2 |
| midpoint of related_pin_transition | 0.255 | 0.5 | -107.2 | -91.5 | -15.8 |
| midpoint of related_pin_transition | 0.255 | 1.5 | -156.2 | -139.0 | -17.2 |
| midpoint of related_pin_transition | 1 | 0.01 | 22.8 | 29.0 | -6.2 |
| midpoint of related_pin_transition | 1 | 0.5 | -71.8 | -65.0 | -6.8 |
| midpoint of related_pin_transition | 1 | 1.5 | -118.5 | -111.5 | -7.0 |
| midpoint of constrained_pin_transition | 0.01 | 0.255 | -88.8 | -105.0 | +16.2 |
| midpoint of constrained_pin_transition | 0.5 | 0.255 | -27.2 | -43.5 | +16.2 |
| midpoint of constrained_pin_transition | 1.5 | 0.255 | -21.8 | -36.5 | +14.8 |
| midpoint of constrained_pin_transition | 0.01 | 1 | -165.0 | -176.0 | +11.0 |
| midpoint of constrained_pin_transition | 0.5 | 1 | -98.5 | -108.5 | +10.0 |
| midpoint of constrained_pin_transition | 1.5 | 1 | -91.8 | -101.5 | +9.8 |

Added: related_pin_transition 0.255, 1; constrained_pin_transition 0.255, 1.

### Round 2, 5 x 5

related_pin_transition: 0.01, 0.255, 0.5, 1, 1.5

constrained_pin_transition: 0.01, 0.255, 0.5, 1, 1.5

Worst cell centre -7.2 ps at related_pin_transition 0.1325, constrained_pin_transition 1.25.
Worst midpoint of related_pin_transition -9.2 ps at related_pin_transition 0.1325, constrained_pin_transition 1.
Worst midpoint of constrained_pin_transition +7.0 ps at related_pin_transition 0.255, constrained_pin_transition 0.1325.

7 of 16 centres and 22 of 40 midpoints on grid lines lie more than 2 ps from interpolation.

| point | related_pin_transition | constrained_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|---|
| centre | 0.1325 | 0.3775 | -98.9 | -93.0 | -5.9 |
| centre | 0.1325 | 0.75 | -133.1 | -128.0 | -5.1 |
| centre | 0.1325 | 1.25 | -157.8 | -150.5 | -7.2 |
| centre | 0.3775 | 0.1325 | -19.3 | -24.5 | +5.2 |
| centre | 0.75 | 0.1325 | -6.8 | -10.0 | +3.2 |
| centre | 1.25 | 0.1325 | -3.9 | -8.0 | +4.1 |
| centre | 1.25 | 0.75 | -83.2 | -85.5 | +2.2 |
| midpoint of related_pin_transition | 0.1325 | 0.01 | -16.2 | -8.5 | -7.7 |
| midpoint of related_pin_transition | 0.1325 | 0.255 | -82.2 | -74.5 | -7.8 |
| midpoint of related_pin_transition | 0.1325 | 0.5 | -115.5 | -107.0 | -8.5 |
| midpoint of related_pin_transition | 0.1325 | 1 | -150.8 | -141.5 | -9.2 |
| midpoint of related_pin_transition | 0.1325 | 1.5 | -164.8 | -156.0 | -8.8 |
| midpoint of related_pin_transition | 0.75 | 0.01 | 24.8 | 27.0 | -2.2 |
| midpoint of related_pin_transition | 0.75 | 0.255 | -38.2 | -36.0 | -2.2 |
| midpoint of related_pin_transition | 0.75 | 0.5 | -70.0 | -67.5 | -2.5 |
| midpoint of related_pin_transition | 0.75 | 1 | -103.2 | -100.5 | -2.8 |
| midpoint of related_pin_transition | 0.75 | 1.5 | -116.8 | -114.0 | -2.8 |
| midpoint of constrained_pin_transition | 0.01 | 0.1325 | -71.5 | -78.0 | +6.5 |
| midpoint of constrained_pin_transition | 0.255 | 0.1325 | -27.0 | -34.0 | +7.0 |
| midpoint of constrained_pin_transition | 0.5 | 0.1325 | -11.5 | -18.0 | +6.5 |
| midpoint of constrained_pin_transition | 1 | 0.1325 | -2.0 | -7.5 | +5.5 |
| midpoint of constrained_pin_transition | 1.5 | 0.1325 | -5.8 | -11.0 | +5.2 |
| midpoint of constrained_pin_transition | 0.01 | 0.3775 | -122.2 | -124.5 | +2.3 |
| midpoint of constrained_pin_transition | 0.5 | 0.3775 | -59.2 | -61.5 | +2.2 |
| midpoint of constrained_pin_transition | 0.01 | 0.75 | -157.8 | -161.5 | +3.8 |
| midpoint of constrained_pin_transition | 0.255 | 0.75 | -108.5 | -112.0 | +3.5 |
| midpoint of constrained_pin_transition | 0.5 | 0.75 | -91.8 | -95.0 | +3.2 |
| midpoint of constrained_pin_transition | 1 | 0.75 | -81.5 | -85.0 | +3.5 |
| midpoint of constrained_pin_transition | 1.5 | 0.75 | -85.0 | -88.5 | +3.5 |

Added: related_pin_transition 0.1325, 0.75; constrained_pin_transition 0.1325, 0.3775, 0.75.

### Round 3, 7 x 8

related_pin_transition: 0.01, 0.1325, 0.255, 0.5, 0.75, 1, 1.5

constrained_pin_transition: 0.01, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.5

Worst cell centre -2.5 ps at related_pin_transition 0.07125, constrained_pin_transition 0.43875.
Worst midpoint of related_pin_transition -3.3 ps at related_pin_transition 0.07125, constrained_pin_transition 0.3775.
Worst midpoint of constrained_pin_transition +2.3 ps at related_pin_transition 0.1325, constrained_pin_transition 0.07125.

3 of 42 centres and 11 of 97 midpoints on grid lines lie more than 2 ps from interpolation.

| point | related_pin_transition | constrained_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|---|
| centre | 0.07125 | 0.31625 | -99.3 | -97.0 | -2.3 |
| centre | 0.07125 | 0.43875 | -116.0 | -113.5 | -2.5 |
| centre | 0.07125 | 0.875 | -151.8 | -149.5 | -2.2 |
| midpoint of related_pin_transition | 0.07125 | 0.01 | -23.3 | -20.0 | -3.3 |
| midpoint of related_pin_transition | 0.07125 | 0.1325 | -63.5 | -60.5 | -3.0 |
| midpoint of related_pin_transition | 0.07125 | 0.255 | -89.8 | -86.5 | -3.2 |
| midpoint of related_pin_transition | 0.07125 | 0.3775 | -108.8 | -105.5 | -3.3 |
| midpoint of related_pin_transition | 0.07125 | 0.5 | -123.2 | -120.0 | -3.2 |
| midpoint of related_pin_transition | 0.07125 | 0.75 | -144.8 | -141.5 | -3.2 |
| midpoint of related_pin_transition | 0.07125 | 1 | -158.8 | -155.5 | -3.2 |
| midpoint of related_pin_transition | 0.07125 | 1.5 | -173.2 | -170.0 | -3.2 |
| midpoint of constrained_pin_transition | 0.1325 | 0.07125 | -28.7 | -31.0 | +2.3 |
| midpoint of constrained_pin_transition | 0.75 | 0.07125 | 8.5 | 6.5 | +2.0 |
| midpoint of constrained_pin_transition | 1.5 | 0.07125 | 7.0 | 5.0 | +2.0 |

Added: related_pin_transition 0.07125; constrained_pin_transition 0.07125.

### Round 4, 8 x 9

related_pin_transition: 0.01, 0.07125, 0.1325, 0.255, 0.5, 0.75, 1, 1.5

constrained_pin_transition: 0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.5

Worst cell centre +1.2 ps at related_pin_transition 0.101875, constrained_pin_transition 1.25.
Worst midpoint of related_pin_transition -2.0 ps at related_pin_transition 0.3775, constrained_pin_transition 1.
Worst midpoint of constrained_pin_transition +1.8 ps at related_pin_transition 0.5, constrained_pin_transition 1.25.

0 of 56 centres and 0 of 127 midpoints on grid lines lie more than 2 ps from interpolation.

### Final grid, 8 x 9

| point | related_pin_transition | constrained_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|---|
| centre | 0.040625 | 0.040625 | -40.0 | -39.5 | -0.5 |
| centre | 0.040625 | 0.101875 | -60.1 | -59.5 | -0.6 |
| centre | 0.040625 | 0.19375 | -82.5 | -83.0 | +0.5 |
| centre | 0.040625 | 0.31625 | -105.4 | -105.5 | +0.1 |
| centre | 0.040625 | 0.43875 | -122.4 | -122.0 | -0.4 |
| centre | 0.040625 | 0.625 | -140.6 | -141.0 | +0.4 |
| centre | 0.040625 | 0.875 | -158.6 | -158.5 | -0.1 |
| centre | 0.040625 | 1.25 | -173.0 | -174.0 | +1.0 |
| centre | 0.101875 | 0.040625 | -25.5 | -25.5 | +0.0 |
| centre | 0.101875 | 0.101875 | -45.8 | -45.5 | -0.2 |
| centre | 0.101875 | 0.19375 | -67.6 | -68.5 | +0.9 |
| centre | 0.101875 | 0.31625 | -89.9 | -90.0 | +0.1 |
| centre | 0.101875 | 0.43875 | -106.4 | -106.0 | -0.4 |
| centre | 0.101875 | 0.625 | -124.1 | -124.5 | +0.4 |
| centre | 0.101875 | 0.875 | -141.6 | -141.5 | -0.1 |
| centre | 0.101875 | 1.25 | -155.8 | -157.0 | +1.2 |
| centre | 0.19375 | 0.040625 | -12.5 | -12.0 | -0.5 |
| centre | 0.19375 | 0.101875 | -32.5 | -32.0 | -0.5 |
| centre | 0.19375 | 0.19375 | -54.2 | -54.5 | +0.2 |
| centre | 0.19375 | 0.31625 | -76.1 | -76.0 | -0.1 |
| centre | 0.19375 | 0.43875 | -92.2 | -91.5 | -0.7 |
| centre | 0.19375 | 0.625 | -109.6 | -109.5 | -0.1 |
| centre | 0.19375 | 0.875 | -126.8 | -126.5 | -0.2 |
| centre | 0.19375 | 1.25 | -140.5 | -141.0 | +0.5 |
| centre | 0.3775 | 0.040625 | 2.4 | 3.5 | -1.1 |
| centre | 0.3775 | 0.101875 | -17.1 | -16.0 | -1.1 |
| centre | 0.3775 | 0.19375 | -38.8 | -38.5 | -0.2 |
| centre | 0.3775 | 0.31625 | -60.5 | -59.5 | -1.0 |
| centre | 0.3775 | 0.43875 | -76.4 | -75.5 | -0.9 |
| centre | 0.3775 | 0.625 | -93.4 | -93.0 | -0.4 |
| centre | 0.3775 | 0.875 | -110.2 | -109.0 | -1.2 |
| centre | 0.3775 | 1.25 | -123.8 | -123.5 | -0.3 |
| centre | 0.625 | 0.040625 | 13.4 | 14.0 | -0.6 |
| centre | 0.625 | 0.101875 | -5.5 | -5.0 | -0.5 |
| centre | 0.625 | 0.19375 | -26.9 | -27.5 | +0.6 |
| centre | 0.625 | 0.31625 | -48.8 | -48.5 | -0.3 |
| centre | 0.625 | 0.43875 | -64.5 | -64.0 | -0.5 |
| centre | 0.625 | 0.625 | -81.2 | -81.5 | +0.2 |
| centre | 0.625 | 0.875 | -97.9 | -97.5 | -0.4 |
| centre | 0.625 | 1.25 | -111.2 | -112.0 | +0.8 |
| centre | 0.875 | 0.040625 | 17.9 | 18.0 | -0.1 |
| centre | 0.875 | 0.101875 | -0.5 | -0.5 | +0.0 |
| centre | 0.875 | 0.19375 | -21.6 | -22.5 | +0.9 |
| centre | 0.875 | 0.31625 | -43.5 | -43.5 | -0.0 |
| centre | 0.875 | 0.43875 | -59.4 | -59.5 | +0.1 |
| centre | 0.875 | 0.625 | -76.2 | -77.0 | +0.8 |
| centre | 0.875 | 0.875 | -92.8 | -93.0 | +0.2 |
| centre | 0.875 | 1.25 | -106.0 | -107.0 | +1.0 |
| centre | 1.25 | 0.040625 | 17.0 | 17.5 | -0.5 |
| centre | 1.25 | 0.101875 | -1.1 | -0.5 | -0.6 |
| centre | 1.25 | 0.19375 | -22.0 | -22.0 | +0.0 |
| centre | 1.25 | 0.31625 | -43.8 | -43.5 | -0.3 |
| centre | 1.25 | 0.43875 | -59.7 | -59.0 | -0.7 |
| centre | 1.25 | 0.625 | -76.8 | -76.5 | -0.2 |
| centre | 1.25 | 0.875 | -93.2 | -92.5 | -0.8 |
| centre | 1.25 | 1.25 | -106.5 | -107.0 | +0.5 |
| midpoint of related_pin_transition | 0.040625 | 0.01 | -29.0 | -28.0 | -1.0 |
| midpoint of related_pin_transition | 0.040625 | 0.07125 | -51.0 | -50.0 | -1.0 |
| midpoint of related_pin_transition | 0.040625 | 0.1325 | -69.2 | -68.5 | -0.8 |
| midpoint of related_pin_transition | 0.040625 | 0.255 | -95.8 | -95.0 | -0.8 |
| midpoint of related_pin_transition | 0.040625 | 0.3775 | -115.0 | -114.0 | -1.0 |
| midpoint of related_pin_transition | 0.040625 | 0.5 | -129.8 | -129.0 | -0.8 |
| midpoint of related_pin_transition | 0.040625 | 0.75 | -151.5 | -151.0 | -0.5 |
| midpoint of related_pin_transition | 0.040625 | 1 | -165.8 | -165.0 | -0.8 |
| midpoint of related_pin_transition | 0.040625 | 1.5 | -180.2 | -179.5 | -0.8 |
| midpoint of related_pin_transition | 0.10187 | 0.01 | -14.3 | -14.0 | -0.3 |
| midpoint of related_pin_transition | 0.10187 | 0.07125 | -36.8 | -36.0 | -0.8 |
| midpoint of related_pin_transition | 0.10187 | 0.1325 | -54.8 | -54.0 | -0.8 |
| midpoint of related_pin_transition | 0.10187 | 0.255 | -80.5 | -80.0 | -0.5 |
| midpoint of related_pin_transition | 0.10187 | 0.3775 | -99.3 | -98.5 | -0.8 |
| midpoint of related_pin_transition | 0.10187 | 0.5 | -113.5 | -113.0 | -0.5 |
| midpoint of related_pin_transition | 0.10187 | 0.75 | -134.8 | -134.0 | -0.8 |
| midpoint of related_pin_transition | 0.10187 | 1 | -148.5 | -148.0 | -0.5 |
| midpoint of related_pin_transition | 0.10187 | 1.5 | -163.0 | -162.0 | -1.0 |
| midpoint of related_pin_transition | 0.19375 | 0.01 | -1.5 | -0.5 | -1.0 |
| midpoint of related_pin_transition | 0.19375 | 0.07125 | -23.5 | -22.5 | -1.0 |
| midpoint of related_pin_transition | 0.19375 | 0.1325 | -41.5 | -40.5 | -1.0 |
| midpoint of related_pin_transition | 0.19375 | 0.255 | -67.0 | -66.0 | -1.0 |
| midpoint of related_pin_transition | 0.19375 | 0.3775 | -85.2 | -84.5 | -0.8 |
| midpoint of related_pin_transition | 0.19375 | 0.5 | -99.2 | -98.5 | -0.8 |
| midpoint of related_pin_transition | 0.19375 | 0.75 | -120.0 | -119.0 | -1.0 |
| midpoint of related_pin_transition | 0.19375 | 1 | -133.5 | -132.5 | -1.0 |
| midpoint of related_pin_transition | 0.19375 | 1.5 | -147.5 | -146.0 | -1.5 |
| midpoint of related_pin_transition | 0.3775 | 0.01 | 13.0 | 14.5 | -1.5 |
| midpoint of related_pin_transition | 0.3775 | 0.07125 | -8.2 | -7.0 | -1.2 |
| midpoint of related_pin_transition | 0.3775 | 0.1325 | -26.0 | -24.5 | -1.5 |
| midpoint of related_pin_transition | 0.3775 | 0.255 | -51.5 | -50.0 | -1.5 |
| midpoint of related_pin_transition | 0.3775 | 0.3775 | -69.5 | -68.0 | -1.5 |
| midpoint of related_pin_transition | 0.3775 | 0.5 | -83.2 | -82.0 | -1.2 |
| midpoint of related_pin_transition | 0.3775 | 0.75 | -103.5 | -102.0 | -1.5 |
| midpoint of related_pin_transition | 0.3775 | 1 | -117.0 | -115.0 | -2.0 |
| midpoint of related_pin_transition | 0.3775 | 1.5 | -130.5 | -129.0 | -1.5 |
| midpoint of related_pin_transition | 0.625 | 0.01 | 23.8 | 24.5 | -0.8 |
| midpoint of related_pin_transition | 0.625 | 0.07125 | 3.0 | 4.0 | -1.0 |
| midpoint of related_pin_transition | 0.625 | 0.1325 | -14.0 | -13.0 | -1.0 |
| midpoint of related_pin_transition | 0.625 | 0.255 | -39.8 | -39.0 | -0.8 |
| midpoint of related_pin_transition | 0.625 | 0.3775 | -57.8 | -57.0 | -0.8 |
| midpoint of related_pin_transition | 0.625 | 0.5 | -71.2 | -70.5 | -0.8 |
| midpoint of related_pin_transition | 0.625 | 0.75 | -91.2 | -90.5 | -0.8 |
| midpoint of related_pin_transition | 0.625 | 1 | -104.5 | -103.5 | -1.0 |
| midpoint of related_pin_transition | 0.625 | 1.5 | -118.0 | -117.0 | -1.0 |
| midpoint of related_pin_transition | 0.875 | 0.01 | 28.0 | 28.5 | -0.5 |
| midpoint of related_pin_transition | 0.875 | 0.07125 | 7.8 | 8.5 | -0.8 |
| midpoint of related_pin_transition | 0.875 | 0.1325 | -8.8 | -8.5 | -0.2 |
| midpoint of related_pin_transition | 0.875 | 0.255 | -34.5 | -34.0 | -0.5 |
| midpoint of related_pin_transition | 0.875 | 0.3775 | -52.5 | -52.0 | -0.5 |
| midpoint of related_pin_transition | 0.875 | 0.5 | -66.2 | -66.0 | -0.2 |
| midpoint of related_pin_transition | 0.875 | 0.75 | -86.2 | -85.5 | -0.8 |
| midpoint of related_pin_transition | 0.875 | 1 | -99.2 | -98.5 | -0.8 |
| midpoint of related_pin_transition | 0.875 | 1.5 | -112.8 | -112.0 | -0.8 |
| midpoint of related_pin_transition | 1.25 | 0.01 | 27.0 | 28.0 | -1.0 |
| midpoint of related_pin_transition | 1.25 | 0.07125 | 7.0 | 8.0 | -1.0 |
| midpoint of related_pin_transition | 1.25 | 0.1325 | -9.2 | -8.0 | -1.2 |
| midpoint of related_pin_transition | 1.25 | 0.255 | -34.8 | -33.5 | -1.2 |
| midpoint of related_pin_transition | 1.25 | 0.3775 | -52.8 | -52.0 | -0.8 |
| midpoint of related_pin_transition | 1.25 | 0.5 | -66.8 | -65.5 | -1.2 |
| midpoint of related_pin_transition | 1.25 | 0.75 | -86.8 | -85.5 | -1.2 |
| midpoint of related_pin_transition | 1.25 | 1 | -99.8 | -98.5 | -1.2 |
| midpoint of related_pin_transition | 1.25 | 1.5 | -113.2 | -112.0 | -1.2 |
| midpoint of constrained_pin_transition | 0.01 | 0.040625 | -48.8 | -49.0 | +0.2 |
| midpoint of constrained_pin_transition | 0.07125 | 0.040625 | -31.2 | -31.5 | +0.2 |
| midpoint of constrained_pin_transition | 0.1325 | 0.040625 | -19.8 | -20.0 | +0.2 |
| midpoint of constrained_pin_transition | 0.255 | 0.040625 | -5.3 | -5.5 | +0.2 |
| midpoint of constrained_pin_transition | 0.5 | 0.040625 | 10.0 | 9.5 | +0.5 |
| midpoint of constrained_pin_transition | 0.75 | 0.040625 | 16.7 | 16.5 | +0.2 |
| midpoint of constrained_pin_transition | 1 | 0.040625 | 19.0 | 18.5 | +0.5 |
| midpoint of constrained_pin_transition | 1.5 | 0.040625 | 15.0 | 14.5 | +0.5 |
| midpoint of constrained_pin_transition | 0.01 | 0.10187 | -68.7 | -69.0 | +0.3 |
| midpoint of constrained_pin_transition | 0.07125 | 0.10187 | -51.5 | -52.0 | +0.5 |
| midpoint of constrained_pin_transition | 0.1325 | 0.10187 | -40.0 | -40.5 | +0.5 |
| midpoint of constrained_pin_transition | 0.255 | 0.10187 | -25.0 | -25.5 | +0.5 |
| midpoint of constrained_pin_transition | 0.5 | 0.10187 | -9.2 | -9.5 | +0.3 |
| midpoint of constrained_pin_transition | 0.75 | 0.10187 | -1.7 | -2.0 | +0.3 |
| midpoint of constrained_pin_transition | 1 | 0.10187 | 0.8 | 0.5 | +0.3 |
| midpoint of constrained_pin_transition | 1.5 | 0.10187 | -3.0 | -3.5 | +0.5 |
| midpoint of constrained_pin_transition | 0.01 | 0.19375 | -91.5 | -93.0 | +1.5 |
| midpoint of constrained_pin_transition | 0.07125 | 0.19375 | -73.5 | -75.0 | +1.5 |
| midpoint of constrained_pin_transition | 0.1325 | 0.19375 | -61.8 | -63.0 | +1.2 |
| midpoint of constrained_pin_transition | 0.255 | 0.19375 | -46.8 | -48.0 | +1.2 |
| midpoint of constrained_pin_transition | 0.5 | 0.19375 | -30.8 | -32.0 | +1.2 |
| midpoint of constrained_pin_transition | 0.75 | 0.19375 | -23.0 | -24.0 | +1.0 |
| midpoint of constrained_pin_transition | 1 | 0.19375 | -20.2 | -21.5 | +1.2 |
| midpoint of constrained_pin_transition | 1.5 | 0.19375 | -23.8 | -24.5 | +0.8 |
| midpoint of constrained_pin_transition | 0.01 | 0.31625 | -114.8 | -115.5 | +0.8 |
| midpoint of constrained_pin_transition | 0.07125 | 0.31625 | -96.0 | -97.0 | +1.0 |
| midpoint of constrained_pin_transition | 0.1325 | 0.31625 | -83.8 | -84.5 | +0.8 |
| midpoint of constrained_pin_transition | 0.255 | 0.31625 | -68.5 | -69.5 | +1.0 |
| midpoint of constrained_pin_transition | 0.5 | 0.31625 | -52.5 | -53.0 | +0.5 |
| midpoint of constrained_pin_transition | 0.75 | 0.31625 | -45.0 | -45.5 | +0.5 |
| midpoint of constrained_pin_transition | 1 | 0.31625 | -42.0 | -43.0 | +1.0 |
| midpoint of constrained_pin_transition | 1.5 | 0.31625 | -45.5 | -46.0 | +0.5 |
| midpoint of constrained_pin_transition | 0.01 | 0.43875 | -132.0 | -132.5 | +0.5 |
| midpoint of constrained_pin_transition | 0.07125 | 0.43875 | -112.8 | -113.5 | +0.8 |
| midpoint of constrained_pin_transition | 0.1325 | 0.43875 | -100.0 | -100.5 | +0.5 |
| midpoint of constrained_pin_transition | 0.255 | 0.43875 | -84.5 | -85.0 | +0.5 |
| midpoint of constrained_pin_transition | 0.5 | 0.43875 | -68.2 | -68.5 | +0.2 |
| midpoint of constrained_pin_transition | 0.75 | 0.43875 | -60.8 | -61.0 | +0.2 |
| midpoint of constrained_pin_transition | 1 | 0.43875 | -58.0 | -58.5 | +0.5 |
| midpoint of constrained_pin_transition | 1.5 | 0.43875 | -61.5 | -62.0 | +0.5 |
| midpoint of constrained_pin_transition | 0.01 | 0.625 | -150.5 | -152.0 | +1.5 |
| midpoint of constrained_pin_transition | 0.07125 | 0.625 | -130.8 | -132.0 | +1.2 |
| midpoint of constrained_pin_transition | 0.1325 | 0.625 | -117.5 | -118.5 | +1.0 |
| midpoint of constrained_pin_transition | 0.255 | 0.625 | -101.8 | -103.0 | +1.2 |
| midpoint of constrained_pin_transition | 0.5 | 0.625 | -85.0 | -86.5 | +1.5 |
| midpoint of constrained_pin_transition | 0.75 | 0.625 | -77.5 | -78.5 | +1.0 |
| midpoint of constrained_pin_transition | 1 | 0.625 | -75.0 | -76.0 | +1.0 |
| midpoint of constrained_pin_transition | 1.5 | 0.625 | -78.5 | -79.5 | +1.0 |
| midpoint of constrained_pin_transition | 0.01 | 0.875 | -168.8 | -169.5 | +0.8 |
| midpoint of constrained_pin_transition | 0.07125 | 0.875 | -148.5 | -149.5 | +1.0 |
| midpoint of constrained_pin_transition | 0.1325 | 0.875 | -134.8 | -135.5 | +0.8 |
| midpoint of constrained_pin_transition | 0.255 | 0.875 | -118.8 | -119.5 | +0.8 |
| midpoint of constrained_pin_transition | 0.5 | 0.875 | -101.8 | -102.5 | +0.8 |
| midpoint of constrained_pin_transition | 0.75 | 0.875 | -94.0 | -94.5 | +0.5 |
| midpoint of constrained_pin_transition | 1 | 0.875 | -91.5 | -92.0 | +0.5 |
| midpoint of constrained_pin_transition | 1.5 | 0.875 | -95.0 | -95.5 | +0.5 |
| midpoint of constrained_pin_transition | 0.01 | 1.25 | -183.2 | -185.0 | +1.8 |
| midpoint of constrained_pin_transition | 0.07125 | 1.25 | -162.8 | -164.5 | +1.8 |
| midpoint of constrained_pin_transition | 0.1325 | 1.25 | -148.8 | -150.5 | +1.8 |
| midpoint of constrained_pin_transition | 0.255 | 1.25 | -132.2 | -134.0 | +1.8 |
| midpoint of constrained_pin_transition | 0.5 | 1.25 | -115.2 | -117.0 | +1.8 |
| midpoint of constrained_pin_transition | 0.75 | 1.25 | -107.2 | -109.0 | +1.8 |
| midpoint of constrained_pin_transition | 1 | 1.25 | -104.8 | -106.0 | +1.2 |
| midpoint of constrained_pin_transition | 1.5 | 1.25 | -108.2 | -110.0 | +1.8 |

Worst cell centre +1.2 ps at related_pin_transition 0.101875, constrained_pin_transition 1.25.
Worst midpoint of related_pin_transition -2.0 ps at related_pin_transition 0.3775, constrained_pin_transition 1.
Worst midpoint of constrained_pin_transition +1.8 ps at related_pin_transition 0.5, constrained_pin_transition 1.25.

## DF-QF: setup_rising fall_constraint

### Round 1, 3 x 3

related_pin_transition: 0.01, 0.5, 1.5

constrained_pin_transition: 0.01, 0.5, 1.5

Worst cell centre +12.2 ps at related_pin_transition 0.255, constrained_pin_transition 0.255.
Worst midpoint of related_pin_transition +16.8 ps at related_pin_transition 0.255, constrained_pin_transition 1.5.
Worst midpoint of constrained_pin_transition -16.5 ps at related_pin_transition 0.01, constrained_pin_transition 1.

3 of 4 centres and 11 of 12 midpoints on grid lines lie more than 2 ps from interpolation.

| point | related_pin_transition | constrained_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|---|
| centre | 0.255 | 0.255 | 167.2 | 155.0 | +12.2 |
| centre | 1 | 0.255 | 80.5 | 75.0 | +5.5 |
| centre | 1 | 1 | 349.0 | 352.5 | -3.5 |
| midpoint of related_pin_transition | 0.255 | 0.01 | 58.0 | 43.5 | +14.5 |
| midpoint of related_pin_transition | 0.255 | 0.5 | 276.5 | 261.5 | +15.0 |
| midpoint of related_pin_transition | 0.255 | 1.5 | 606.2 | 589.5 | +16.8 |
| midpoint of related_pin_transition | 1 | 0.01 | -26.2 | -37.0 | +10.8 |
| midpoint of related_pin_transition | 1 | 0.5 | 187.2 | 176.5 | +10.8 |
| midpoint of related_pin_transition | 1 | 1.5 | 510.8 | 499.5 | +11.2 |
| midpoint of constrained_pin_transition | 0.5 | 0.255 | 114.5 | 118.0 | -3.5 |
| midpoint of constrained_pin_transition | 1.5 | 0.255 | 46.5 | 52.0 | -5.5 |
| midpoint of constrained_pin_transition | 0.01 | 1 | 497.5 | 514.0 | -16.5 |
| midpoint of constrained_pin_transition | 0.5 | 1 | 385.2 | 400.0 | -14.8 |
| midpoint of constrained_pin_transition | 1.5 | 1 | 312.8 | 326.5 | -13.8 |

Added: related_pin_transition 0.255, 1; constrained_pin_transition 0.255, 1.

### Round 2, 5 x 5

related_pin_transition: 0.01, 0.255, 0.5, 1, 1.5

constrained_pin_transition: 0.01, 0.255, 0.5, 1, 1.5

Worst cell centre +6.8 ps at related_pin_transition 0.1325, constrained_pin_transition 0.1325.
Worst midpoint of related_pin_transition +6.2 ps at related_pin_transition 0.1325, constrained_pin_transition 1.5.
Worst midpoint of constrained_pin_transition -5.5 ps at related_pin_transition 0.01, constrained_pin_transition 0.75.

9 of 16 centres and 25 of 40 midpoints on grid lines lie more than 2 ps from interpolation.

| point | related_pin_transition | constrained_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|---|
| centre | 0.1325 | 0.1325 | 132.2 | 125.5 | +6.8 |
| centre | 0.1325 | 0.3775 | 242.2 | 239.0 | +3.2 |
| centre | 0.1325 | 1.25 | 552.1 | 549.0 | +3.1 |
| centre | 0.3775 | 0.1325 | 80.9 | 77.5 | +3.4 |
| centre | 0.3775 | 0.75 | 331.1 | 334.0 | -2.9 |
| centre | 0.75 | 0.1325 | 40.8 | 37.0 | +3.8 |
| centre | 0.75 | 0.3775 | 147.9 | 145.5 | +2.4 |
| centre | 1.25 | 0.1325 | 7.6 | 5.5 | +2.1 |
| centre | 1.25 | 0.75 | 252.0 | 255.0 | -3.0 |
| midpoint of related_pin_transition | 0.1325 | 0.01 | 76.2 | 71.0 | +5.2 |
| midpoint of related_pin_transition | 0.1325 | 0.255 | 188.2 | 183.5 | +4.8 |
| midpoint of related_pin_transition | 0.1325 | 0.5 | 296.2 | 291.0 | +5.2 |
| midpoint of related_pin_transition | 0.1325 | 1 | 477.5 | 472.0 | +5.5 |
| midpoint of related_pin_transition | 0.1325 | 1.5 | 626.8 | 620.5 | +6.2 |
| midpoint of related_pin_transition | 0.3775 | 0.5 | 241.8 | 239.5 | +2.2 |
| midpoint of related_pin_transition | 0.3775 | 1 | 420.5 | 418.0 | +2.5 |
| midpoint of related_pin_transition | 0.3775 | 1.5 | 569.0 | 566.5 | +2.5 |
| midpoint of related_pin_transition | 0.75 | 0.01 | -15.0 | -19.0 | +4.0 |
| midpoint of related_pin_transition | 0.75 | 0.255 | 96.5 | 93.0 | +3.5 |
| midpoint of related_pin_transition | 0.75 | 0.5 | 199.2 | 195.5 | +3.8 |
| midpoint of related_pin_transition | 0.75 | 1 | 376.2 | 372.5 | +3.8 |
| midpoint of related_pin_transition | 0.75 | 1.5 | 524.0 | 520.0 | +4.0 |
| midpoint of related_pin_transition | 1.25 | 0.01 | -48.2 | -50.5 | +2.2 |
| midpoint of related_pin_transition | 1.25 | 0.255 | 63.5 | 61.5 | +2.0 |
| midpoint of constrained_pin_transition | 0.01 | 0.75 | 422.5 | 428.0 | -5.5 |
| midpoint of constrained_pin_transition | 0.255 | 0.75 | 351.2 | 356.5 | -5.2 |
| midpoint of constrained_pin_transition | 0.5 | 0.75 | 311.0 | 316.5 | -5.5 |
| midpoint of constrained_pin_transition | 1 | 0.75 | 264.5 | 269.5 | -5.0 |
| midpoint of constrained_pin_transition | 1.5 | 0.75 | 239.5 | 244.5 | -5.0 |
| midpoint of constrained_pin_transition | 0.01 | 1.25 | 589.0 | 592.0 | -3.0 |
| midpoint of constrained_pin_transition | 0.255 | 1.25 | 515.2 | 518.0 | -2.8 |
| midpoint of constrained_pin_transition | 0.5 | 1.25 | 474.2 | 477.0 | -2.8 |
| midpoint of constrained_pin_transition | 1 | 1.25 | 426.0 | 428.5 | -2.5 |
| midpoint of constrained_pin_transition | 1.5 | 1.25 | 399.8 | 402.5 | -2.8 |

Added: related_pin_transition 0.1325, 0.3775, 0.75, 1.25; constrained_pin_transition 0.75, 1.25.

### Round 3, 9 x 7

related_pin_transition: 0.01, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5

constrained_pin_transition: 0.01, 0.255, 0.5, 0.75, 1, 1.25, 1.5

Worst cell centre +3.2 ps at related_pin_transition 0.07125, constrained_pin_transition 0.1325.
Worst midpoint of related_pin_transition +1.5 ps at related_pin_transition 0.07125, constrained_pin_transition 0.01.
Worst midpoint of constrained_pin_transition -2.0 ps at related_pin_transition 0.01, constrained_pin_transition 0.625.

3 of 48 centres and 0 of 110 midpoints on grid lines lie more than 2 ps from interpolation.

| point | related_pin_transition | constrained_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|---|
| centre | 0.07125 | 0.1325 | 146.2 | 143.0 | +3.2 |
| centre | 0.19375 | 0.1325 | 113.2 | 110.5 | +2.8 |
| centre | 0.31625 | 0.1325 | 89.1 | 87.0 | +2.1 |

Added: related_pin_transition none; constrained_pin_transition 0.1325.

### Round 4, 9 x 8

related_pin_transition: 0.01, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5

constrained_pin_transition: 0.01, 0.1325, 0.255, 0.5, 0.75, 1, 1.25, 1.5

Worst cell centre +2.8 ps at related_pin_transition 0.07125, constrained_pin_transition 0.07125.
Worst midpoint of related_pin_transition +1.5 ps at related_pin_transition 0.07125, constrained_pin_transition 0.01.
Worst midpoint of constrained_pin_transition -2.0 ps at related_pin_transition 0.01, constrained_pin_transition 0.625.

2 of 56 centres and 0 of 127 midpoints on grid lines lie more than 2 ps from interpolation.

| point | related_pin_transition | constrained_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|---|
| centre | 0.07125 | 0.07125 | 117.2 | 114.5 | +2.8 |
| centre | 0.19375 | 0.07125 | 84.5 | 82.0 | +2.5 |

Added: related_pin_transition none; constrained_pin_transition 0.07125.

### Round 5, 9 x 9

related_pin_transition: 0.01, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5

constrained_pin_transition: 0.01, 0.07125, 0.1325, 0.255, 0.5, 0.75, 1, 1.25, 1.5

Worst cell centre +2.1 ps at related_pin_transition 0.07125, constrained_pin_transition 0.040625.
Worst midpoint of related_pin_transition +1.8 ps at related_pin_transition 0.07125, constrained_pin_transition 0.07125.
Worst midpoint of constrained_pin_transition -2.0 ps at related_pin_transition 0.01, constrained_pin_transition 0.625.

1 of 64 centres and 0 of 144 midpoints on grid lines lie more than 2 ps from interpolation.

| point | related_pin_transition | constrained_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|---|
| centre | 0.07125 | 0.040625 | 103.1 | 101.0 | +2.1 |

Left out of the Liberty: worst cell centre +2.1 ps and worst edge midpoint -2.0 ps (constrained_pin_transition) with 9 x 9 points, the most an axis may hold is 9, and no added point could make room.

## DF-QR: hold_rising fall_constraint

### Round 1, 3 x 3

related_pin_transition: 0.01, 0.5, 1.5

constrained_pin_transition: 0.01, 0.5, 1.5

Worst cell centre -6.9 ps at related_pin_transition 0.255, constrained_pin_transition 0.255.
Worst midpoint of related_pin_transition -14.8 ps at related_pin_transition 0.255, constrained_pin_transition 0.5.
Worst midpoint of constrained_pin_transition +16.8 ps at related_pin_transition 0.01, constrained_pin_transition 1.

4 of 4 centres and 12 of 12 midpoints on grid lines lie more than 2 ps from interpolation.

| point | related_pin_transition | constrained_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|---|
| centre | 0.255 | 0.255 | -78.4 | -71.5 | -6.9 |
| centre | 0.255 | 1 | -310.2 | -314.0 | +3.8 |
| centre | 1 | 0.255 | 4.9 | 7.5 | -2.6 |
| centre | 1 | 1 | -233.8 | -237.0 | +3.2 |
| midpoint of related_pin_transition | 0.255 | 0.01 | 22.5 | 36.5 | -14.0 |
| midpoint of related_pin_transition | 0.255 | 0.5 | -179.2 | -164.5 | -14.8 |
| midpoint of related_pin_transition | 0.255 | 1.5 | -441.2 | -435.5 | -5.8 |
| midpoint of related_pin_transition | 1 | 0.01 | 105.5 | 116.5 | -11.0 |
| midpoint of related_pin_transition | 1 | 0.5 | -95.8 | -85.5 | -10.2 |
| midpoint of related_pin_transition | 1 | 1.5 | -371.8 | -362.5 | -9.2 |
| midpoint of constrained_pin_transition | 0.01 | 0.255 | -129.8 | -138.0 | +8.2 |
| midpoint of constrained_pin_transition | 0.5 | 0.255 | -27.0 | -35.0 | +8.0 |
| midpoint of constrained_pin_transition | 1.5 | 0.255 | 36.8 | 29.5 | +7.2 |
| midpoint of constrained_pin_transition | 0.01 | 1 | -354.8 | -371.5 | +16.8 |
| midpoint of constrained_pin_transition | 0.5 | 1 | -265.8 | -279.0 | +13.2 |
| midpoint of constrained_pin_transition | 1.5 | 1 | -201.8 | -214.5 | +12.8 |

Added: related_pin_transition 0.255, 1; constrained_pin_transition 0.255, 1.

### Round 2, 5 x 5

related_pin_transition: 0.01, 0.255, 0.5, 1, 1.5

constrained_pin_transition: 0.01, 0.255, 0.5, 1, 1.5

Worst cell centre -5.1 ps at related_pin_transition 0.1325, constrained_pin_transition 0.1325.
Worst midpoint of related_pin_transition -5.8 ps at related_pin_transition 0.1325, constrained_pin_transition 0.255.
Worst midpoint of constrained_pin_transition +5.2 ps at related_pin_transition 0.01, constrained_pin_transition 0.75.

5 of 16 centres and 24 of 40 midpoints on grid lines lie more than 2 ps from interpolation.

| point | related_pin_transition | constrained_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|---|
| centre | 0.1325 | 0.1325 | -50.6 | -45.5 | -5.1 |
| centre | 0.1325 | 0.3775 | -151.0 | -148.5 | -2.5 |
| centre | 0.3775 | 0.75 | -221.5 | -224.5 | +3.0 |
| centre | 0.75 | 0.1325 | 40.9 | 43.5 | -2.6 |
| centre | 1.25 | 0.75 | -150.0 | -153.0 | +3.0 |
| midpoint of related_pin_transition | 0.1325 | 0.01 | 3.5 | 7.5 | -4.0 |
| midpoint of related_pin_transition | 0.1325 | 0.255 | -104.8 | -99.0 | -5.8 |
| midpoint of related_pin_transition | 0.1325 | 0.5 | -197.2 | -192.0 | -5.2 |
| midpoint of related_pin_transition | 0.1325 | 1 | -342.8 | -339.0 | -3.8 |
| midpoint of related_pin_transition | 0.3775 | 0.01 | 55.5 | 58.0 | -2.5 |
| midpoint of related_pin_transition | 0.75 | 0.01 | 95.5 | 99.5 | -4.0 |
| midpoint of related_pin_transition | 0.75 | 0.255 | -13.8 | -10.5 | -3.2 |
| midpoint of related_pin_transition | 0.75 | 0.5 | -107.0 | -103.5 | -3.5 |
| midpoint of related_pin_transition | 0.75 | 1 | -258.0 | -255.0 | -3.0 |
| midpoint of related_pin_transition | 0.75 | 1.5 | -382.8 | -380.0 | -2.8 |
| midpoint of constrained_pin_transition | 0.01 | 0.3775 | -184.0 | -187.0 | +3.0 |
| midpoint of constrained_pin_transition | 0.255 | 0.3775 | -118.0 | -120.5 | +2.5 |
| midpoint of constrained_pin_transition | 0.5 | 0.3775 | -81.8 | -84.0 | +2.2 |
| midpoint of constrained_pin_transition | 1 | 0.3775 | -39.0 | -41.5 | +2.5 |
| midpoint of constrained_pin_transition | 1.5 | 0.3775 | -16.8 | -19.0 | +2.2 |
| midpoint of constrained_pin_transition | 0.01 | 0.75 | -300.8 | -306.0 | +5.2 |
| midpoint of constrained_pin_transition | 0.255 | 0.75 | -239.2 | -244.0 | +4.7 |
| midpoint of constrained_pin_transition | 0.5 | 0.75 | -203.8 | -208.5 | +4.8 |
| midpoint of constrained_pin_transition | 1 | 0.75 | -161.2 | -166.0 | +4.8 |
| midpoint of constrained_pin_transition | 1.5 | 0.75 | -138.8 | -143.0 | +4.2 |
| midpoint of constrained_pin_transition | 0.01 | 1.25 | -425.5 | -428.5 | +3.0 |
| midpoint of constrained_pin_transition | 0.255 | 1.25 | -374.8 | -377.0 | +2.2 |
| midpoint of constrained_pin_transition | 0.5 | 1.25 | -341.0 | -343.5 | +2.5 |
| midpoint of constrained_pin_transition | 1 | 1.25 | -299.8 | -302.0 | +2.2 |

Added: related_pin_transition 0.1325, 0.3775, 0.75; constrained_pin_transition 0.3775, 0.75, 1.25.

### Round 3, 8 x 8

related_pin_transition: 0.01, 0.1325, 0.255, 0.3775, 0.5, 0.75, 1, 1.5

constrained_pin_transition: 0.01, 0.255, 0.3775, 0.5, 0.75, 1, 1.25, 1.5

Worst cell centre -1.4 ps at related_pin_transition 1.25, constrained_pin_transition 0.31625.
Worst midpoint of related_pin_transition -2.0 ps at related_pin_transition 0.07125, constrained_pin_transition 1.5.
Worst midpoint of constrained_pin_transition +1.8 ps at related_pin_transition 0.1325, constrained_pin_transition 0.625.

0 of 49 centres and 0 of 112 midpoints on grid lines lie more than 2 ps from interpolation.

### Final grid, 8 x 8

| point | related_pin_transition | constrained_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|---|
| centre | 0.07125 | 0.1325 | -64.8 | -63.5 | -1.3 |
| centre | 0.07125 | 0.31625 | -143.1 | -142.5 | -0.6 |
| centre | 0.07125 | 0.43875 | -189.4 | -188.5 | -0.9 |
| centre | 0.07125 | 0.625 | -249.6 | -250.0 | +0.4 |
| centre | 0.07125 | 0.875 | -321.8 | -321.5 | -0.2 |
| centre | 0.07125 | 1.125 | -384.8 | -384.0 | -0.8 |
| centre | 0.07125 | 1.375 | -440.9 | -439.5 | -1.4 |
| centre | 0.19375 | 0.1325 | -31.6 | -31.0 | -0.6 |
| centre | 0.19375 | 0.31625 | -109.9 | -109.5 | -0.4 |
| centre | 0.19375 | 0.43875 | -156.4 | -155.5 | -0.9 |
| centre | 0.19375 | 0.625 | -217.8 | -218.0 | +0.2 |
| centre | 0.19375 | 0.875 | -291.9 | -292.0 | +0.1 |
| centre | 0.19375 | 1.125 | -357.5 | -357.5 | +0.0 |
| centre | 0.19375 | 1.375 | -417.0 | -417.0 | +0.0 |
| centre | 0.31625 | 0.1325 | -7.1 | -7.5 | +0.4 |
| centre | 0.31625 | 0.31625 | -86.0 | -86.0 | +0.0 |
| centre | 0.31625 | 0.43875 | -132.5 | -132.5 | +0.0 |
| centre | 0.31625 | 0.625 | -194.4 | -195.5 | +1.1 |
| centre | 0.31625 | 0.875 | -269.4 | -269.5 | +0.1 |
| centre | 0.31625 | 1.125 | -336.1 | -336.5 | +0.4 |
| centre | 0.31625 | 1.375 | -397.2 | -397.5 | +0.2 |
| centre | 0.43875 | 0.1325 | 11.5 | 10.5 | +1.0 |
| centre | 0.43875 | 0.31625 | -67.8 | -68.0 | +0.2 |
| centre | 0.43875 | 0.43875 | -114.4 | -114.5 | +0.1 |
| centre | 0.43875 | 0.625 | -176.5 | -177.5 | +1.0 |
| centre | 0.43875 | 0.875 | -251.8 | -252.0 | +0.2 |
| centre | 0.43875 | 1.125 | -319.0 | -319.5 | +0.5 |
| centre | 0.43875 | 1.375 | -380.8 | -381.0 | +0.2 |
| centre | 0.625 | 0.1325 | 32.1 | 32.0 | +0.1 |
| centre | 0.625 | 0.31625 | -47.3 | -46.5 | -0.8 |
| centre | 0.625 | 0.43875 | -93.9 | -93.5 | -0.4 |
| centre | 0.625 | 0.625 | -156.0 | -156.5 | +0.5 |
| centre | 0.625 | 0.875 | -231.5 | -231.5 | +0.0 |
| centre | 0.625 | 1.125 | -299.2 | -299.0 | -0.2 |
| centre | 0.625 | 1.375 | -361.5 | -361.0 | -0.5 |
| centre | 0.875 | 0.1325 | 53.2 | 53.0 | +0.2 |
| centre | 0.875 | 0.31625 | -26.0 | -26.0 | -0.0 |
| centre | 0.875 | 0.43875 | -72.5 | -72.5 | +0.0 |
| centre | 0.875 | 0.625 | -134.6 | -135.5 | +0.9 |
| centre | 0.875 | 0.875 | -210.4 | -210.5 | +0.1 |
| centre | 0.875 | 1.125 | -278.4 | -278.5 | +0.1 |
| centre | 0.875 | 1.375 | -341.0 | -341.0 | +0.0 |
| centre | 1.25 | 0.1325 | 72.5 | 73.5 | -1.0 |
| centre | 1.25 | 0.31625 | -5.9 | -4.5 | -1.4 |
| centre | 1.25 | 0.43875 | -52.2 | -51.0 | -1.2 |
| centre | 1.25 | 0.625 | -114.4 | -114.0 | -0.4 |
| centre | 1.25 | 0.875 | -190.1 | -189.5 | -0.6 |
| centre | 1.25 | 1.125 | -258.2 | -257.5 | -0.8 |
| centre | 1.25 | 1.375 | -321.1 | -320.0 | -1.1 |
| midpoint of related_pin_transition | 0.07125 | 0.01 | -11.0 | -10.0 | -1.0 |
| midpoint of related_pin_transition | 0.07125 | 0.255 | -118.5 | -117.0 | -1.5 |
| midpoint of related_pin_transition | 0.07125 | 0.3775 | -167.8 | -166.5 | -1.2 |
| midpoint of related_pin_transition | 0.07125 | 0.5 | -211.0 | -210.0 | -1.0 |
| midpoint of related_pin_transition | 0.07125 | 0.75 | -288.2 | -287.0 | -1.2 |
| midpoint of related_pin_transition | 0.07125 | 1 | -355.2 | -353.5 | -1.8 |
| midpoint of related_pin_transition | 0.07125 | 1.25 | -414.2 | -412.5 | -1.8 |
| midpoint of related_pin_transition | 0.07125 | 1.5 | -467.5 | -465.5 | -2.0 |
| midpoint of related_pin_transition | 0.19375 | 0.01 | 22.0 | 23.5 | -1.5 |
| midpoint of related_pin_transition | 0.19375 | 0.255 | -85.2 | -84.0 | -1.2 |
| midpoint of related_pin_transition | 0.19375 | 0.3775 | -134.5 | -133.0 | -1.5 |
| midpoint of related_pin_transition | 0.19375 | 0.5 | -178.2 | -177.0 | -1.2 |
| midpoint of related_pin_transition | 0.19375 | 0.75 | -257.2 | -256.5 | -0.8 |
| midpoint of related_pin_transition | 0.19375 | 1 | -326.5 | -325.5 | -1.0 |
| midpoint of related_pin_transition | 0.19375 | 1.25 | -388.5 | -388.0 | -0.5 |
| midpoint of related_pin_transition | 0.19375 | 1.5 | -445.5 | -445.0 | -0.5 |
| midpoint of related_pin_transition | 0.31625 | 0.01 | 47.2 | 48.0 | -0.8 |
| midpoint of related_pin_transition | 0.31625 | 0.255 | -61.5 | -61.0 | -0.5 |
| midpoint of related_pin_transition | 0.31625 | 0.3775 | -110.5 | -110.0 | -0.5 |
| midpoint of related_pin_transition | 0.31625 | 0.5 | -154.5 | -154.0 | -0.5 |
| midpoint of related_pin_transition | 0.31625 | 0.75 | -234.2 | -233.5 | -0.7 |
| midpoint of related_pin_transition | 0.31625 | 1 | -304.5 | -304.0 | -0.5 |
| midpoint of related_pin_transition | 0.31625 | 1.25 | -367.8 | -367.5 | -0.2 |
| midpoint of related_pin_transition | 0.31625 | 1.5 | -426.8 | -426.0 | -0.8 |
| midpoint of related_pin_transition | 0.43875 | 0.01 | 66.2 | 67.0 | -0.8 |
| midpoint of related_pin_transition | 0.43875 | 0.255 | -43.2 | -43.0 | -0.2 |
| midpoint of related_pin_transition | 0.43875 | 0.3775 | -92.2 | -92.0 | -0.2 |
| midpoint of related_pin_transition | 0.43875 | 0.5 | -136.5 | -136.0 | -0.5 |
| midpoint of related_pin_transition | 0.43875 | 0.75 | -216.5 | -216.0 | -0.5 |
| midpoint of related_pin_transition | 0.43875 | 1 | -287.0 | -286.5 | -0.5 |
| midpoint of related_pin_transition | 0.43875 | 1.25 | -351.0 | -351.0 | +0.0 |
| midpoint of related_pin_transition | 0.43875 | 1.5 | -410.5 | -410.0 | -0.5 |
| midpoint of related_pin_transition | 0.625 | 0.01 | 87.0 | 88.5 | -1.5 |
| midpoint of related_pin_transition | 0.625 | 0.255 | -22.8 | -21.5 | -1.2 |
| midpoint of related_pin_transition | 0.625 | 0.3775 | -71.8 | -70.5 | -1.2 |
| midpoint of related_pin_transition | 0.625 | 0.5 | -116.0 | -115.0 | -1.0 |
| midpoint of related_pin_transition | 0.625 | 0.75 | -196.0 | -195.0 | -1.0 |
| midpoint of related_pin_transition | 0.625 | 1 | -267.0 | -266.0 | -1.0 |
| midpoint of related_pin_transition | 0.625 | 1.25 | -331.5 | -330.5 | -1.0 |
| midpoint of related_pin_transition | 0.625 | 1.5 | -391.5 | -390.5 | -1.0 |
| midpoint of related_pin_transition | 0.875 | 0.01 | 108.0 | 109.0 | -1.0 |
| midpoint of related_pin_transition | 0.875 | 0.255 | -1.5 | -1.0 | -0.5 |
| midpoint of related_pin_transition | 0.875 | 0.3775 | -50.5 | -49.5 | -1.0 |
| midpoint of related_pin_transition | 0.875 | 0.5 | -94.5 | -94.0 | -0.5 |
| midpoint of related_pin_transition | 0.875 | 0.75 | -174.8 | -174.0 | -0.8 |
| midpoint of related_pin_transition | 0.875 | 1 | -246.0 | -245.5 | -0.5 |
| midpoint of related_pin_transition | 0.875 | 1.25 | -310.8 | -310.5 | -0.2 |
| midpoint of related_pin_transition | 0.875 | 1.5 | -371.2 | -370.5 | -0.8 |
| midpoint of related_pin_transition | 1.25 | 0.01 | 126.5 | 128.5 | -2.0 |
| midpoint of related_pin_transition | 1.25 | 0.255 | 18.5 | 20.0 | -1.5 |
| midpoint of related_pin_transition | 1.25 | 0.3775 | -30.2 | -28.5 | -1.8 |
| midpoint of related_pin_transition | 1.25 | 0.5 | -74.2 | -72.5 | -1.8 |
| midpoint of related_pin_transition | 1.25 | 0.75 | -154.5 | -153.0 | -1.5 |
| midpoint of related_pin_transition | 1.25 | 1 | -225.8 | -224.0 | -1.8 |
| midpoint of related_pin_transition | 1.25 | 1.25 | -290.8 | -289.5 | -1.2 |
| midpoint of related_pin_transition | 1.25 | 1.5 | -351.5 | -350.0 | -1.5 |
| midpoint of constrained_pin_transition | 0.01 | 0.1325 | -83.8 | -84.0 | +0.2 |
| midpoint of constrained_pin_transition | 0.1325 | 0.1325 | -45.8 | -45.5 | -0.3 |
| midpoint of constrained_pin_transition | 0.255 | 0.1325 | -17.5 | -18.5 | +1.0 |
| midpoint of constrained_pin_transition | 0.3775 | 0.1325 | 3.2 | 2.0 | +1.2 |
| midpoint of constrained_pin_transition | 0.5 | 0.1325 | 19.7 | 18.5 | +1.2 |
| midpoint of constrained_pin_transition | 0.75 | 0.1325 | 44.5 | 43.5 | +1.0 |
| midpoint of constrained_pin_transition | 1 | 0.1325 | 62.0 | 61.0 | +1.0 |
| midpoint of constrained_pin_transition | 1.5 | 0.1325 | 83.0 | 82.5 | +0.5 |
| midpoint of constrained_pin_transition | 0.01 | 0.31625 | -162.5 | -163.5 | +1.0 |
| midpoint of constrained_pin_transition | 0.1325 | 0.31625 | -123.8 | -124.5 | +0.8 |
| midpoint of constrained_pin_transition | 0.255 | 0.31625 | -96.0 | -97.0 | +1.0 |
| midpoint of constrained_pin_transition | 0.3775 | 0.31625 | -76.0 | -76.5 | +0.5 |
| midpoint of constrained_pin_transition | 0.5 | 0.31625 | -59.5 | -60.5 | +1.0 |
| midpoint of constrained_pin_transition | 0.75 | 0.31625 | -35.0 | -35.5 | +0.5 |
| midpoint of constrained_pin_transition | 1 | 0.31625 | -17.0 | -17.5 | +0.5 |
| midpoint of constrained_pin_transition | 1.5 | 0.31625 | 5.3 | 4.5 | +0.8 |
| midpoint of constrained_pin_transition | 0.01 | 0.43875 | -208.5 | -209.0 | +0.5 |
| midpoint of constrained_pin_transition | 0.1325 | 0.43875 | -170.2 | -171.0 | +0.8 |
| midpoint of constrained_pin_transition | 0.255 | 0.43875 | -142.5 | -143.0 | +0.5 |
| midpoint of constrained_pin_transition | 0.3775 | 0.43875 | -122.5 | -123.0 | +0.5 |
| midpoint of constrained_pin_transition | 0.5 | 0.43875 | -106.2 | -107.0 | +0.8 |
| midpoint of constrained_pin_transition | 0.75 | 0.43875 | -81.5 | -82.0 | +0.5 |
| midpoint of constrained_pin_transition | 1 | 0.43875 | -63.5 | -64.0 | +0.5 |
| midpoint of constrained_pin_transition | 1.5 | 0.43875 | -41.0 | -41.5 | +0.5 |
| midpoint of constrained_pin_transition | 0.01 | 0.625 | -268.0 | -269.5 | +1.5 |
| midpoint of constrained_pin_transition | 0.1325 | 0.625 | -231.2 | -233.0 | +1.8 |
| midpoint of constrained_pin_transition | 0.255 | 0.625 | -204.2 | -206.0 | +1.8 |
| midpoint of constrained_pin_transition | 0.3775 | 0.625 | -184.5 | -186.0 | +1.5 |
| midpoint of constrained_pin_transition | 0.5 | 0.625 | -168.5 | -169.5 | +1.0 |
| midpoint of constrained_pin_transition | 0.75 | 0.625 | -143.5 | -145.0 | +1.5 |
| midpoint of constrained_pin_transition | 1 | 0.625 | -125.8 | -127.0 | +1.2 |
| midpoint of constrained_pin_transition | 1.5 | 0.625 | -103.0 | -104.5 | +1.5 |
| midpoint of constrained_pin_transition | 0.01 | 0.875 | -338.8 | -340.0 | +1.2 |
| midpoint of constrained_pin_transition | 0.1325 | 0.875 | -304.8 | -306.0 | +1.2 |
| midpoint of constrained_pin_transition | 0.255 | 0.875 | -279.0 | -280.0 | +1.0 |
| midpoint of constrained_pin_transition | 0.3775 | 0.875 | -259.8 | -260.5 | +0.8 |
| midpoint of constrained_pin_transition | 0.5 | 0.875 | -243.8 | -244.5 | +0.7 |
| midpoint of constrained_pin_transition | 0.75 | 0.875 | -219.2 | -220.0 | +0.8 |
| midpoint of constrained_pin_transition | 1 | 0.875 | -201.5 | -202.5 | +1.0 |
| midpoint of constrained_pin_transition | 1.5 | 0.875 | -178.8 | -179.5 | +0.8 |
| midpoint of constrained_pin_transition | 0.01 | 1.125 | -400.0 | -401.0 | +1.0 |
| midpoint of constrained_pin_transition | 0.1325 | 1.125 | -369.5 | -370.5 | +1.0 |
| midpoint of constrained_pin_transition | 0.255 | 1.125 | -345.5 | -346.5 | +1.0 |
| midpoint of constrained_pin_transition | 0.3775 | 1.125 | -326.8 | -327.5 | +0.8 |
| midpoint of constrained_pin_transition | 0.5 | 1.125 | -311.2 | -312.0 | +0.8 |
| midpoint of constrained_pin_transition | 0.75 | 1.125 | -287.2 | -288.0 | +0.8 |
| midpoint of constrained_pin_transition | 1 | 1.125 | -269.5 | -270.5 | +1.0 |
| midpoint of constrained_pin_transition | 1.5 | 1.125 | -247.0 | -247.5 | +0.5 |
| midpoint of constrained_pin_transition | 0.01 | 1.375 | -454.0 | -454.5 | +0.5 |
| midpoint of constrained_pin_transition | 0.1325 | 1.375 | -427.8 | -428.5 | +0.8 |
| midpoint of constrained_pin_transition | 0.255 | 1.375 | -406.2 | -407.0 | +0.8 |
| midpoint of constrained_pin_transition | 0.3775 | 1.375 | -388.2 | -388.5 | +0.2 |
| midpoint of constrained_pin_transition | 0.5 | 1.375 | -373.2 | -374.0 | +0.8 |
| midpoint of constrained_pin_transition | 0.75 | 1.375 | -349.8 | -350.0 | +0.2 |
| midpoint of constrained_pin_transition | 1 | 1.375 | -332.2 | -333.0 | +0.8 |
| midpoint of constrained_pin_transition | 1.5 | 1.375 | -310.0 | -310.5 | +0.5 |

Worst cell centre -1.4 ps at related_pin_transition 1.25, constrained_pin_transition 0.31625.
Worst midpoint of related_pin_transition -2.0 ps at related_pin_transition 0.07125, constrained_pin_transition 1.5.
Worst midpoint of constrained_pin_transition +1.8 ps at related_pin_transition 0.1325, constrained_pin_transition 0.625.
