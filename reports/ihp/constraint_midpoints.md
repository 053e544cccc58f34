# Constraint grids of sg13g2_dfrbp_1

Made by `ocflop judge --kit ihp-sg13g2 --data data/ihp/typ_1p20V_25C.csv.gz --previous build/judge/previous_ihp.md --scan DR-QF --report reports/ihp/constraint_midpoints.md --write-kit --jobs 6` at commit bc499c3+changes on 2026-12-22.

The grids are the kit file's frozen structure, as placed by `ocflop midpoints`, and their entries are those of the build's data. Each round bisects every cell centre and the midpoint of every interval on every grid line, bracketed by the earlier report's value there, and compares each with what STA reads there, bilinear interpolation of the grid. A point "midpoint of X" halves an interval of the slew X on a grid line of the other slew. A grid with a point more than 2 ps off is mended by the refinement's rule: where the table was scanned, a neighbouring point of the interval that misses moves to a scanned slew inside it when the scans allow, and otherwise the interval gains a point (its midpoint, without scans) while its axis holds fewer than 13 points. The next round judges the new grid. Times are in ps and slews in ns. The difference is the interpolated value less the simulated one.

### Cost

| stage | searches | transients |
|---|---|---|
| scans | 147 | 1497 |
| round 1 | 1475 | 8426 |
| round 2 | 49 | 259 |
| all | 1671 | 10182 |

## DR-QR: setup_rising rise_constraint

### Round 1, 11 x 11

constrained_pin_transition: 0.0186, 0.17907, 0.30744, 0.46791, 0.51636, 0.75093, 1.0019, 1.263, 1.5037, 2.0055, 2.5074

related_pin_transition: 0.0186, 0.050693, 0.082787, 0.17907, 0.30744, 0.51636, 0.75093, 1.0019, 1.263, 1.7546, 2.5074

Worst cell centre +1.1 ps at constrained_pin_transition 0.492135, related_pin_transition 0.1309285.
Worst midpoint of constrained_pin_transition -1.8 ps at constrained_pin_transition 1.7546, related_pin_transition 0.17907.
Worst midpoint of related_pin_transition +1.7 ps at constrained_pin_transition 1.0019, related_pin_transition 0.13093.

0 of 100 centres and 0 of 220 midpoints on grid lines lie more than 2 ps from interpolation.

### Final grid, 11 x 11

| point | constrained_pin_transition | related_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|---|
| centre | 0.098835 | 0.0346465 | 144.0 | 144.0 | +0.0 |
| centre | 0.098835 | 0.06674 | 131.8 | 131.5 | +0.2 |
| centre | 0.098835 | 0.1309285 | 117.4 | 116.5 | +0.9 |
| centre | 0.098835 | 0.243255 | 100.8 | 100.5 | +0.2 |
| centre | 0.098835 | 0.4119 | 84.8 | 85.0 | -0.2 |
| centre | 0.098835 | 0.633645 | 68.5 | 69.0 | -0.5 |
| centre | 0.098835 | 0.876415 | 53.8 | 54.5 | -0.7 |
| centre | 0.098835 | 1.13245 | 40.6 | 41.5 | -0.9 |
| centre | 0.098835 | 1.5088 | 24.9 | 25.5 | -0.6 |
| centre | 0.098835 | 2.131 | 3.5 | 4.0 | -0.5 |
| centre | 0.243255 | 0.0346465 | 196.5 | 197.0 | -0.5 |
| centre | 0.243255 | 0.06674 | 184.1 | 184.5 | -0.4 |
| centre | 0.243255 | 0.1309285 | 169.1 | 168.5 | +0.6 |
| centre | 0.243255 | 0.243255 | 151.4 | 151.5 | -0.1 |
| centre | 0.243255 | 0.4119 | 134.0 | 134.5 | -0.5 |
| centre | 0.243255 | 0.633645 | 116.6 | 117.0 | -0.4 |
| centre | 0.243255 | 0.876415 | 101.4 | 102.0 | -0.6 |
| centre | 0.243255 | 1.13245 | 87.9 | 88.5 | -0.6 |
| centre | 0.243255 | 1.5088 | 71.6 | 72.0 | -0.4 |
| centre | 0.243255 | 2.131 | 49.9 | 50.0 | -0.1 |
| centre | 0.387675 | 0.0346465 | 240.9 | 241.5 | -0.6 |
| centre | 0.387675 | 0.06674 | 228.2 | 229.0 | -0.8 |
| centre | 0.387675 | 0.1309285 | 212.2 | 212.0 | +0.2 |
| centre | 0.387675 | 0.243255 | 192.9 | 193.0 | -0.1 |
| centre | 0.387675 | 0.4119 | 173.9 | 174.0 | -0.1 |
| centre | 0.387675 | 0.633645 | 155.1 | 155.5 | -0.4 |
| centre | 0.387675 | 0.876415 | 139.0 | 139.5 | -0.5 |
| centre | 0.387675 | 1.13245 | 124.9 | 125.5 | -0.6 |
| centre | 0.387675 | 1.5088 | 108.1 | 108.5 | -0.4 |
| centre | 0.387675 | 2.131 | 85.9 | 86.0 | -0.1 |
| centre | 0.492135 | 0.0346465 | 269.2 | 269.0 | +0.2 |
| centre | 0.492135 | 0.06674 | 256.4 | 256.0 | +0.4 |
| centre | 0.492135 | 0.1309285 | 239.6 | 238.5 | +1.1 |
| centre | 0.492135 | 0.243255 | 219.2 | 218.5 | +0.8 |
| centre | 0.492135 | 0.4119 | 199.4 | 198.5 | +0.9 |
| centre | 0.492135 | 0.633645 | 179.6 | 179.0 | +0.6 |
| centre | 0.492135 | 0.876415 | 162.8 | 162.5 | +0.2 |
| centre | 0.492135 | 1.13245 | 148.1 | 148.0 | +0.1 |
| centre | 0.492135 | 1.5088 | 130.9 | 130.5 | +0.4 |
| centre | 0.492135 | 2.131 | 108.2 | 107.5 | +0.8 |
| centre | 0.633645 | 0.0346465 | 300.8 | 301.5 | -0.8 |
| centre | 0.633645 | 0.06674 | 287.6 | 288.5 | -0.9 |
| centre | 0.633645 | 0.1309285 | 270.1 | 270.0 | +0.1 |
| centre | 0.633645 | 0.243255 | 248.6 | 248.5 | +0.1 |
| centre | 0.633645 | 0.4119 | 227.5 | 227.5 | +0.0 |
| centre | 0.633645 | 0.633645 | 206.8 | 207.0 | -0.2 |
| centre | 0.633645 | 0.876415 | 189.1 | 189.5 | -0.4 |
| centre | 0.633645 | 1.13245 | 173.9 | 174.5 | -0.6 |
| centre | 0.633645 | 1.5088 | 156.0 | 156.5 | -0.5 |
| centre | 0.633645 | 2.131 | 132.8 | 133.0 | -0.2 |
| centre | 0.876415 | 0.0346465 | 349.0 | 349.5 | -0.5 |
| centre | 0.876415 | 0.06674 | 335.5 | 336.0 | -0.5 |
| centre | 0.876415 | 0.1309285 | 317.1 | 316.5 | +0.6 |
| centre | 0.876415 | 0.243255 | 293.9 | 293.5 | +0.4 |
| centre | 0.876415 | 0.4119 | 270.8 | 270.5 | +0.2 |
| centre | 0.876415 | 0.633645 | 248.4 | 248.5 | -0.1 |
| centre | 0.876415 | 0.876415 | 229.6 | 230.0 | -0.4 |
| centre | 0.876415 | 1.13245 | 213.5 | 213.5 | +0.0 |
| centre | 0.876415 | 1.5088 | 194.8 | 194.5 | +0.2 |
| centre | 0.876415 | 2.131 | 170.5 | 170.0 | +0.5 |
| centre | 1.13245 | 0.0346465 | 392.0 | 392.5 | -0.5 |
| centre | 1.13245 | 0.06674 | 378.1 | 378.5 | -0.4 |
| centre | 1.13245 | 0.1309285 | 359.0 | 358.0 | +1.0 |
| centre | 1.13245 | 0.243255 | 334.5 | 334.0 | +0.5 |
| centre | 1.13245 | 0.4119 | 309.9 | 309.5 | +0.4 |
| centre | 1.13245 | 0.633645 | 286.0 | 286.0 | +0.0 |
| centre | 1.13245 | 0.876415 | 266.1 | 266.0 | +0.1 |
| centre | 1.13245 | 1.13245 | 249.1 | 249.0 | +0.1 |
| centre | 1.13245 | 1.5088 | 229.5 | 229.0 | +0.5 |
| centre | 1.13245 | 2.131 | 204.4 | 204.0 | +0.4 |
| centre | 1.38335 | 0.0346465 | 428.9 | 429.0 | -0.1 |
| centre | 1.38335 | 0.06674 | 414.6 | 415.0 | -0.4 |
| centre | 1.38335 | 0.1309285 | 394.8 | 394.0 | +0.8 |
| centre | 1.38335 | 0.243255 | 369.4 | 368.5 | +0.9 |
| centre | 1.38335 | 0.4119 | 343.8 | 343.0 | +0.8 |
| centre | 1.38335 | 0.633645 | 318.8 | 318.5 | +0.2 |
| centre | 1.38335 | 0.876415 | 297.8 | 297.5 | +0.2 |
| centre | 1.38335 | 1.13245 | 279.9 | 280.0 | -0.1 |
| centre | 1.38335 | 1.5088 | 259.6 | 259.0 | +0.6 |
| centre | 1.38335 | 2.131 | 233.8 | 233.0 | +0.7 |
| centre | 1.7546 | 0.0346465 | 475.4 | 476.5 | -1.1 |
| centre | 1.7546 | 0.06674 | 460.6 | 461.5 | -0.9 |
| centre | 1.7546 | 0.1309285 | 439.9 | 440.0 | -0.1 |
| centre | 1.7546 | 0.243255 | 413.4 | 413.5 | -0.1 |
| centre | 1.7546 | 0.4119 | 386.5 | 386.5 | -0.0 |
| centre | 1.7546 | 0.633645 | 360.1 | 360.5 | -0.4 |
| centre | 1.7546 | 0.876415 | 338.0 | 338.5 | -0.5 |
| centre | 1.7546 | 1.13245 | 319.1 | 320.0 | -0.9 |
| centre | 1.7546 | 1.5088 | 297.9 | 298.0 | -0.1 |
| centre | 1.7546 | 2.131 | 271.0 | 271.0 | -0.0 |
| centre | 2.25645 | 0.0346465 | 530.6 | 531.0 | -0.4 |
| centre | 2.25645 | 0.06674 | 515.5 | 516.0 | -0.5 |
| centre | 2.25645 | 0.1309285 | 493.9 | 493.5 | +0.4 |
| centre | 2.25645 | 0.243255 | 465.9 | 465.5 | +0.4 |
| centre | 2.25645 | 0.4119 | 437.4 | 437.0 | +0.4 |
| centre | 2.25645 | 0.633645 | 409.4 | 409.5 | -0.1 |
| centre | 2.25645 | 0.876415 | 386.1 | 386.0 | +0.1 |
| centre | 2.25645 | 1.13245 | 366.4 | 366.5 | -0.1 |
| centre | 2.25645 | 1.5088 | 343.9 | 343.5 | +0.4 |
| centre | 2.25645 | 2.131 | 315.8 | 315.5 | +0.2 |
| midpoint of constrained_pin_transition | 0.098835 | 0.0186 | 151.0 | 151.5 | -0.5 |
| midpoint of constrained_pin_transition | 0.098835 | 0.050693 | 137.0 | 137.0 | +0.0 |
| midpoint of constrained_pin_transition | 0.098835 | 0.082787 | 126.5 | 127.0 | -0.5 |
| midpoint of constrained_pin_transition | 0.098835 | 0.17907 | 108.2 | 108.5 | -0.2 |
| midpoint of constrained_pin_transition | 0.098835 | 0.30744 | 93.2 | 94.0 | -0.8 |
| midpoint of constrained_pin_transition | 0.098835 | 0.51636 | 76.2 | 77.0 | -0.8 |
| midpoint of constrained_pin_transition | 0.098835 | 0.75093 | 60.8 | 61.5 | -0.7 |
| midpoint of constrained_pin_transition | 0.098835 | 1.0019 | 46.8 | 48.0 | -1.2 |
| midpoint of constrained_pin_transition | 0.098835 | 1.263 | 34.5 | 35.5 | -1.0 |
| midpoint of constrained_pin_transition | 0.098835 | 1.7546 | 15.2 | 16.0 | -0.8 |
| midpoint of constrained_pin_transition | 0.098835 | 2.5074 | -8.2 | -7.0 | -1.2 |
| midpoint of constrained_pin_transition | 0.24325 | 0.0186 | 203.5 | 204.5 | -1.0 |
| midpoint of constrained_pin_transition | 0.24325 | 0.050693 | 189.5 | 190.0 | -0.5 |
| midpoint of constrained_pin_transition | 0.24325 | 0.082787 | 178.7 | 179.5 | -0.8 |
| midpoint of constrained_pin_transition | 0.24325 | 0.17907 | 159.5 | 160.5 | -1.0 |
| midpoint of constrained_pin_transition | 0.24325 | 0.30744 | 143.2 | 144.5 | -1.3 |
| midpoint of constrained_pin_transition | 0.24325 | 0.51636 | 124.7 | 125.5 | -0.8 |
| midpoint of constrained_pin_transition | 0.24325 | 0.75093 | 108.5 | 109.5 | -1.0 |
| midpoint of constrained_pin_transition | 0.24325 | 1.0019 | 94.2 | 95.0 | -0.8 |
| midpoint of constrained_pin_transition | 0.24325 | 1.263 | 81.5 | 82.5 | -1.0 |
| midpoint of constrained_pin_transition | 0.24325 | 1.7546 | 61.7 | 63.0 | -1.3 |
| midpoint of constrained_pin_transition | 0.24325 | 2.5074 | 38.0 | 39.0 | -1.0 |
| midpoint of constrained_pin_transition | 0.38767 | 0.0186 | 248.0 | 249.0 | -1.0 |
| midpoint of constrained_pin_transition | 0.38767 | 0.050693 | 233.7 | 234.5 | -0.8 |
| midpoint of constrained_pin_transition | 0.38767 | 0.082787 | 222.7 | 223.5 | -0.8 |
| midpoint of constrained_pin_transition | 0.38767 | 0.17907 | 201.7 | 202.5 | -0.8 |
| midpoint of constrained_pin_transition | 0.38767 | 0.30744 | 184.0 | 185.0 | -1.0 |
| midpoint of constrained_pin_transition | 0.38767 | 0.51636 | 163.7 | 165.0 | -1.3 |
| midpoint of constrained_pin_transition | 0.38767 | 0.75093 | 146.5 | 147.5 | -1.0 |
| midpoint of constrained_pin_transition | 0.38767 | 1.0019 | 131.5 | 132.5 | -1.0 |
| midpoint of constrained_pin_transition | 0.38767 | 1.263 | 118.2 | 119.0 | -0.8 |
| midpoint of constrained_pin_transition | 0.38767 | 1.7546 | 98.0 | 99.0 | -1.0 |
| midpoint of constrained_pin_transition | 0.38767 | 2.5074 | 73.7 | 74.5 | -0.8 |
| midpoint of constrained_pin_transition | 0.49213 | 0.0186 | 276.5 | 276.5 | -0.0 |
| midpoint of constrained_pin_transition | 0.49213 | 0.050693 | 262.0 | 262.0 | -0.0 |
| midpoint of constrained_pin_transition | 0.49213 | 0.082787 | 250.7 | 250.5 | +0.2 |
| midpoint of constrained_pin_transition | 0.49213 | 0.17907 | 228.5 | 228.5 | -0.0 |
| midpoint of constrained_pin_transition | 0.49213 | 0.30744 | 210.0 | 210.0 | -0.0 |
| midpoint of constrained_pin_transition | 0.49213 | 0.51636 | 188.7 | 188.5 | +0.2 |
| midpoint of constrained_pin_transition | 0.49213 | 0.75093 | 170.5 | 170.5 | -0.0 |
| midpoint of constrained_pin_transition | 0.49213 | 1.0019 | 155.0 | 155.0 | -0.0 |
| midpoint of constrained_pin_transition | 0.49213 | 1.263 | 141.2 | 141.5 | -0.3 |
| midpoint of constrained_pin_transition | 0.49213 | 1.7546 | 120.5 | 120.5 | -0.0 |
| midpoint of constrained_pin_transition | 0.49213 | 2.5074 | 96.0 | 96.0 | -0.0 |
| midpoint of constrained_pin_transition | 0.63365 | 0.0186 | 308.0 | 309.0 | -1.0 |
| midpoint of constrained_pin_transition | 0.63365 | 0.050693 | 293.5 | 294.5 | -1.0 |
| midpoint of constrained_pin_transition | 0.63365 | 0.082787 | 281.8 | 283.0 | -1.2 |
| midpoint of constrained_pin_transition | 0.63365 | 0.17907 | 258.5 | 259.5 | -1.0 |
| midpoint of constrained_pin_transition | 0.63365 | 0.30744 | 238.8 | 240.0 | -1.2 |
| midpoint of constrained_pin_transition | 0.63365 | 0.51636 | 216.3 | 217.0 | -0.7 |
| midpoint of constrained_pin_transition | 0.63365 | 0.75093 | 197.3 | 198.0 | -0.7 |
| midpoint of constrained_pin_transition | 0.63365 | 1.0019 | 181.0 | 182.0 | -1.0 |
| midpoint of constrained_pin_transition | 0.63365 | 1.263 | 166.8 | 167.5 | -0.7 |
| midpoint of constrained_pin_transition | 0.63365 | 1.7546 | 145.3 | 146.5 | -1.2 |
| midpoint of constrained_pin_transition | 0.63365 | 2.5074 | 120.3 | 121.0 | -0.7 |
| midpoint of constrained_pin_transition | 0.87641 | 0.0186 | 356.5 | 357.5 | -1.0 |
| midpoint of constrained_pin_transition | 0.87641 | 0.050693 | 341.5 | 342.5 | -1.0 |
| midpoint of constrained_pin_transition | 0.87641 | 0.082787 | 329.5 | 330.5 | -1.0 |
| midpoint of constrained_pin_transition | 0.87641 | 0.17907 | 304.7 | 305.5 | -0.8 |
| midpoint of constrained_pin_transition | 0.87641 | 0.30744 | 283.0 | 284.0 | -1.0 |
| midpoint of constrained_pin_transition | 0.87641 | 0.51636 | 258.5 | 259.5 | -1.0 |
| midpoint of constrained_pin_transition | 0.87641 | 0.75093 | 238.2 | 239.0 | -0.8 |
| midpoint of constrained_pin_transition | 0.87641 | 1.0019 | 221.0 | 221.5 | -0.5 |
| midpoint of constrained_pin_transition | 0.87641 | 1.263 | 206.0 | 206.5 | -0.5 |
| midpoint of constrained_pin_transition | 0.87641 | 1.7546 | 183.5 | 184.0 | -0.5 |
| midpoint of constrained_pin_transition | 0.87641 | 2.5074 | 157.5 | 158.0 | -0.5 |
| midpoint of constrained_pin_transition | 1.1324 | 0.0186 | 399.7 | 400.5 | -0.8 |
| midpoint of constrained_pin_transition | 1.1324 | 0.050693 | 384.2 | 385.0 | -0.8 |
| midpoint of constrained_pin_transition | 1.1324 | 0.082787 | 372.0 | 372.5 | -0.5 |
| midpoint of constrained_pin_transition | 1.1324 | 0.17907 | 346.0 | 346.5 | -0.5 |
| midpoint of constrained_pin_transition | 1.1324 | 0.30744 | 323.0 | 323.5 | -0.5 |
| midpoint of constrained_pin_transition | 1.1324 | 0.51636 | 296.7 | 297.5 | -0.8 |
| midpoint of constrained_pin_transition | 1.1324 | 0.75093 | 275.2 | 276.0 | -0.8 |
| midpoint of constrained_pin_transition | 1.1324 | 1.0019 | 257.0 | 257.5 | -0.5 |
| midpoint of constrained_pin_transition | 1.1324 | 1.263 | 241.2 | 241.5 | -0.3 |
| midpoint of constrained_pin_transition | 1.1324 | 1.7546 | 217.7 | 218.0 | -0.3 |
| midpoint of constrained_pin_transition | 1.1324 | 2.5074 | 191.0 | 191.5 | -0.5 |
| midpoint of constrained_pin_transition | 1.3834 | 0.0186 | 436.8 | 437.5 | -0.7 |
| midpoint of constrained_pin_transition | 1.3834 | 0.050693 | 421.0 | 421.5 | -0.5 |
| midpoint of constrained_pin_transition | 1.3834 | 0.082787 | 408.3 | 409.0 | -0.7 |
| midpoint of constrained_pin_transition | 1.3834 | 0.17907 | 381.3 | 381.5 | -0.2 |
| midpoint of constrained_pin_transition | 1.3834 | 0.30744 | 357.5 | 357.5 | +0.0 |
| midpoint of constrained_pin_transition | 1.3834 | 0.51636 | 330.0 | 330.5 | -0.5 |
| midpoint of constrained_pin_transition | 1.3834 | 0.75093 | 307.5 | 307.5 | +0.0 |
| midpoint of constrained_pin_transition | 1.3834 | 1.0019 | 288.0 | 288.5 | -0.5 |
| midpoint of constrained_pin_transition | 1.3834 | 1.263 | 271.8 | 272.0 | -0.2 |
| midpoint of constrained_pin_transition | 1.3834 | 1.7546 | 247.5 | 247.5 | +0.0 |
| midpoint of constrained_pin_transition | 1.3834 | 2.5074 | 220.0 | 220.0 | +0.0 |
| midpoint of constrained_pin_transition | 1.7546 | 0.0186 | 483.5 | 485.0 | -1.5 |
| midpoint of constrained_pin_transition | 1.7546 | 0.050693 | 467.2 | 468.5 | -1.2 |
| midpoint of constrained_pin_transition | 1.7546 | 0.082787 | 454.0 | 455.5 | -1.5 |
| midpoint of constrained_pin_transition | 1.7546 | 0.17907 | 425.8 | 427.5 | -1.8 |
| midpoint of constrained_pin_transition | 1.7546 | 0.30744 | 401.0 | 402.0 | -1.0 |
| midpoint of constrained_pin_transition | 1.7546 | 0.51636 | 372.0 | 373.0 | -1.0 |
| midpoint of constrained_pin_transition | 1.7546 | 0.75093 | 348.2 | 349.0 | -0.8 |
| midpoint of constrained_pin_transition | 1.7546 | 1.0019 | 327.8 | 329.0 | -1.2 |
| midpoint of constrained_pin_transition | 1.7546 | 1.263 | 310.5 | 311.5 | -1.0 |
| midpoint of constrained_pin_transition | 1.7546 | 1.7546 | 285.2 | 286.0 | -0.8 |
| midpoint of constrained_pin_transition | 1.7546 | 2.5074 | 256.8 | 258.0 | -1.2 |
| midpoint of constrained_pin_transition | 2.2565 | 0.0186 | 539.0 | 540.0 | -1.0 |
| midpoint of constrained_pin_transition | 2.2565 | 0.050693 | 522.3 | 523.0 | -0.7 |
| midpoint of constrained_pin_transition | 2.2565 | 0.082787 | 508.8 | 509.5 | -0.7 |
| midpoint of constrained_pin_transition | 2.2565 | 0.17907 | 479.0 | 480.0 | -1.0 |
| midpoint of constrained_pin_transition | 2.2565 | 0.30744 | 452.8 | 453.5 | -0.7 |
| midpoint of constrained_pin_transition | 2.2565 | 0.51636 | 422.0 | 423.0 | -1.0 |
| midpoint of constrained_pin_transition | 2.2565 | 0.75093 | 396.8 | 397.5 | -0.7 |
| midpoint of constrained_pin_transition | 2.2565 | 1.0019 | 375.5 | 376.0 | -0.5 |
| midpoint of constrained_pin_transition | 2.2565 | 1.263 | 357.3 | 358.0 | -0.7 |
| midpoint of constrained_pin_transition | 2.2565 | 1.7546 | 330.5 | 331.5 | -1.0 |
| midpoint of constrained_pin_transition | 2.2565 | 2.5074 | 301.0 | 302.0 | -1.0 |
| midpoint of related_pin_transition | 0.0186 | 0.034646 | 113.5 | 113.0 | +0.5 |
| midpoint of related_pin_transition | 0.17907 | 0.034646 | 174.5 | 174.0 | +0.5 |
| midpoint of related_pin_transition | 0.30744 | 0.034646 | 218.5 | 218.0 | +0.5 |
| midpoint of related_pin_transition | 0.46791 | 0.034646 | 263.3 | 263.0 | +0.3 |
| midpoint of related_pin_transition | 0.51636 | 0.034646 | 275.3 | 275.0 | +0.3 |
| midpoint of related_pin_transition | 0.75093 | 0.034646 | 326.3 | 326.0 | +0.3 |
| midpoint of related_pin_transition | 1.0019 | 0.034646 | 371.8 | 371.5 | +0.3 |
| midpoint of related_pin_transition | 1.263 | 0.034646 | 412.3 | 412.0 | +0.3 |
| midpoint of related_pin_transition | 1.5037 | 0.034646 | 445.5 | 445.0 | +0.5 |
| midpoint of related_pin_transition | 2.0055 | 0.034646 | 505.3 | 505.0 | +0.3 |
| midpoint of related_pin_transition | 2.5074 | 0.034646 | 556.0 | 555.5 | +0.5 |
| midpoint of related_pin_transition | 0.0186 | 0.06674 | 101.2 | 100.5 | +0.8 |
| midpoint of related_pin_transition | 0.17907 | 0.06674 | 162.2 | 161.5 | +0.8 |
| midpoint of related_pin_transition | 0.30744 | 0.06674 | 206.0 | 205.5 | +0.5 |
| midpoint of related_pin_transition | 0.46791 | 0.06674 | 250.5 | 250.0 | +0.5 |
| midpoint of related_pin_transition | 0.51636 | 0.06674 | 262.2 | 262.0 | +0.2 |
| midpoint of related_pin_transition | 0.75093 | 0.06674 | 313.0 | 312.5 | +0.5 |
| midpoint of related_pin_transition | 1.0019 | 0.06674 | 358.0 | 357.5 | +0.5 |
| midpoint of related_pin_transition | 1.263 | 0.06674 | 398.2 | 398.0 | +0.2 |
| midpoint of related_pin_transition | 1.5037 | 0.06674 | 431.0 | 431.0 | +0.0 |
| midpoint of related_pin_transition | 2.0055 | 0.06674 | 490.3 | 490.0 | +0.3 |
| midpoint of related_pin_transition | 2.5074 | 0.06674 | 540.8 | 540.5 | +0.2 |
| midpoint of related_pin_transition | 0.0186 | 0.13093 | 87.0 | 85.5 | +1.5 |
| midpoint of related_pin_transition | 0.17907 | 0.13093 | 147.7 | 146.5 | +1.2 |
| midpoint of related_pin_transition | 0.30744 | 0.13093 | 190.5 | 189.0 | +1.5 |
| midpoint of related_pin_transition | 0.46791 | 0.13093 | 234.0 | 232.5 | +1.5 |
| midpoint of related_pin_transition | 0.51636 | 0.13093 | 245.2 | 244.0 | +1.2 |
| midpoint of related_pin_transition | 0.75093 | 0.13093 | 295.0 | 293.5 | +1.5 |
| midpoint of related_pin_transition | 1.0019 | 0.13093 | 339.2 | 337.5 | +1.7 |
| midpoint of related_pin_transition | 1.263 | 0.13093 | 378.7 | 377.0 | +1.7 |
| midpoint of related_pin_transition | 1.5037 | 0.13093 | 410.7 | 409.5 | +1.2 |
| midpoint of related_pin_transition | 2.0055 | 0.13093 | 469.0 | 468.0 | +1.0 |
| midpoint of related_pin_transition | 2.5074 | 0.13093 | 518.7 | 517.5 | +1.2 |
| midpoint of related_pin_transition | 0.0186 | 0.24325 | 70.8 | 70.0 | +0.8 |
| midpoint of related_pin_transition | 0.17907 | 0.24325 | 130.8 | 130.0 | +0.8 |
| midpoint of related_pin_transition | 0.30744 | 0.24325 | 172.0 | 171.0 | +1.0 |
| midpoint of related_pin_transition | 0.46791 | 0.24325 | 213.8 | 212.5 | +1.3 |
| midpoint of related_pin_transition | 0.51636 | 0.24325 | 224.8 | 224.0 | +0.8 |
| midpoint of related_pin_transition | 0.75093 | 0.24325 | 272.5 | 271.5 | +1.0 |
| midpoint of related_pin_transition | 1.0019 | 0.24325 | 315.3 | 314.0 | +1.3 |
| midpoint of related_pin_transition | 1.263 | 0.24325 | 353.8 | 352.5 | +1.3 |
| midpoint of related_pin_transition | 1.5037 | 0.24325 | 385.0 | 384.0 | +1.0 |
| midpoint of related_pin_transition | 2.0055 | 0.24325 | 441.8 | 440.5 | +1.3 |
| midpoint of related_pin_transition | 2.5074 | 0.24325 | 490.0 | 489.0 | +1.0 |
| midpoint of related_pin_transition | 0.0186 | 0.4119 | 55.2 | 54.5 | +0.8 |
| midpoint of related_pin_transition | 0.17907 | 0.4119 | 114.2 | 113.5 | +0.8 |
| midpoint of related_pin_transition | 0.30744 | 0.4119 | 153.8 | 153.0 | +0.8 |
| midpoint of related_pin_transition | 0.46791 | 0.4119 | 194.0 | 193.0 | +1.0 |
| midpoint of related_pin_transition | 0.51636 | 0.4119 | 204.8 | 203.5 | +1.2 |
| midpoint of related_pin_transition | 0.75093 | 0.4119 | 250.2 | 249.0 | +1.2 |
| midpoint of related_pin_transition | 1.0019 | 0.4119 | 291.2 | 290.5 | +0.8 |
| midpoint of related_pin_transition | 1.263 | 0.4119 | 328.5 | 327.0 | +1.5 |
| midpoint of related_pin_transition | 1.5037 | 0.4119 | 359.0 | 357.5 | +1.5 |
| midpoint of related_pin_transition | 2.0055 | 0.4119 | 414.0 | 412.5 | +1.5 |
| midpoint of related_pin_transition | 2.5074 | 0.4119 | 460.8 | 459.5 | +1.2 |
| midpoint of related_pin_transition | 0.0186 | 0.63365 | 39.5 | 39.0 | +0.5 |
| midpoint of related_pin_transition | 0.17907 | 0.63365 | 97.5 | 97.0 | +0.5 |
| midpoint of related_pin_transition | 0.30744 | 0.63365 | 135.7 | 135.5 | +0.2 |
| midpoint of related_pin_transition | 0.46791 | 0.63365 | 174.5 | 174.0 | +0.5 |
| midpoint of related_pin_transition | 0.51636 | 0.63365 | 184.7 | 184.0 | +0.7 |
| midpoint of related_pin_transition | 0.75093 | 0.63365 | 228.7 | 228.0 | +0.7 |
| midpoint of related_pin_transition | 1.0019 | 0.63365 | 268.0 | 267.5 | +0.5 |
| midpoint of related_pin_transition | 1.263 | 0.63365 | 304.0 | 303.0 | +1.0 |
| midpoint of related_pin_transition | 1.5037 | 0.63365 | 333.5 | 332.5 | +1.0 |
| midpoint of related_pin_transition | 2.0055 | 0.63365 | 386.7 | 386.0 | +0.7 |
| midpoint of related_pin_transition | 2.5074 | 0.63365 | 432.0 | 431.5 | +0.5 |
| midpoint of related_pin_transition | 0.0186 | 0.87641 | 25.0 | 24.5 | +0.5 |
| midpoint of related_pin_transition | 0.17907 | 0.87641 | 82.5 | 82.5 | +0.0 |
| midpoint of related_pin_transition | 0.30744 | 0.87641 | 120.3 | 120.0 | +0.3 |
| midpoint of related_pin_transition | 0.46791 | 0.87641 | 157.8 | 157.5 | +0.3 |
| midpoint of related_pin_transition | 0.51636 | 0.87641 | 167.8 | 167.5 | +0.3 |
| midpoint of related_pin_transition | 0.75093 | 0.87641 | 210.5 | 210.0 | +0.5 |
| midpoint of related_pin_transition | 1.0019 | 0.87641 | 248.8 | 248.5 | +0.3 |
| midpoint of related_pin_transition | 1.263 | 0.87641 | 283.5 | 283.0 | +0.5 |
| midpoint of related_pin_transition | 1.5037 | 0.87641 | 312.0 | 311.5 | +0.5 |
| midpoint of related_pin_transition | 2.0055 | 0.87641 | 364.0 | 363.5 | +0.5 |
| midpoint of related_pin_transition | 2.5074 | 0.87641 | 408.3 | 407.5 | +0.8 |
| midpoint of related_pin_transition | 0.0186 | 1.1324 | 12.0 | 12.0 | +0.0 |
| midpoint of related_pin_transition | 0.17907 | 1.1324 | 69.3 | 69.0 | +0.3 |
| midpoint of related_pin_transition | 0.30744 | 1.1324 | 106.5 | 106.0 | +0.5 |
| midpoint of related_pin_transition | 0.46791 | 1.1324 | 143.3 | 143.0 | +0.3 |
| midpoint of related_pin_transition | 0.51636 | 1.1324 | 153.0 | 152.5 | +0.5 |
| midpoint of related_pin_transition | 0.75093 | 1.1324 | 194.8 | 194.5 | +0.3 |
| midpoint of related_pin_transition | 1.0019 | 1.1324 | 232.3 | 231.5 | +0.8 |
| midpoint of related_pin_transition | 1.263 | 1.1324 | 266.0 | 265.5 | +0.5 |
| midpoint of related_pin_transition | 1.5037 | 1.1324 | 293.8 | 293.5 | +0.3 |
| midpoint of related_pin_transition | 2.0055 | 1.1324 | 344.5 | 344.0 | +0.5 |
| midpoint of related_pin_transition | 2.5074 | 1.1324 | 388.3 | 387.5 | +0.8 |
| midpoint of related_pin_transition | 0.0186 | 1.5088 | -3.5 | -4.0 | +0.5 |
| midpoint of related_pin_transition | 0.17907 | 1.5088 | 53.2 | 52.5 | +0.8 |
| midpoint of related_pin_transition | 0.30744 | 1.5088 | 90.0 | 89.5 | +0.5 |
| midpoint of related_pin_transition | 0.46791 | 1.5088 | 126.2 | 125.5 | +0.8 |
| midpoint of related_pin_transition | 0.51636 | 1.5088 | 135.5 | 135.0 | +0.5 |
| midpoint of related_pin_transition | 0.75093 | 1.5088 | 176.5 | 175.5 | +1.0 |
| midpoint of related_pin_transition | 1.0019 | 1.5088 | 213.0 | 212.0 | +1.0 |
| midpoint of related_pin_transition | 1.263 | 1.5088 | 246.0 | 245.0 | +1.0 |
| midpoint of related_pin_transition | 1.5037 | 1.5088 | 273.2 | 272.0 | +1.2 |
| midpoint of related_pin_transition | 2.0055 | 1.5088 | 322.5 | 321.5 | +1.0 |
| midpoint of related_pin_transition | 2.5074 | 1.5088 | 365.2 | 364.0 | +1.2 |
| midpoint of related_pin_transition | 0.0186 | 2.131 | -24.7 | -25.5 | +0.8 |
| midpoint of related_pin_transition | 0.17907 | 2.131 | 31.8 | 31.0 | +0.8 |
| midpoint of related_pin_transition | 0.30744 | 2.131 | 68.0 | 67.0 | +1.0 |
| midpoint of related_pin_transition | 0.46791 | 2.131 | 103.8 | 103.0 | +0.8 |
| midpoint of related_pin_transition | 0.51636 | 2.131 | 112.8 | 112.0 | +0.8 |
| midpoint of related_pin_transition | 0.75093 | 2.131 | 152.8 | 151.5 | +1.2 |
| midpoint of related_pin_transition | 1.0019 | 2.131 | 188.2 | 187.5 | +0.8 |
| midpoint of related_pin_transition | 1.263 | 2.131 | 220.5 | 219.5 | +1.0 |
| midpoint of related_pin_transition | 1.5037 | 2.131 | 247.0 | 246.0 | +1.0 |
| midpoint of related_pin_transition | 2.0055 | 2.131 | 295.0 | 294.0 | +1.0 |
| midpoint of related_pin_transition | 2.5074 | 2.131 | 336.5 | 335.5 | +1.0 |

Worst cell centre +1.1 ps at constrained_pin_transition 0.492135, related_pin_transition 0.1309285.
Worst midpoint of constrained_pin_transition -1.8 ps at constrained_pin_transition 1.7546, related_pin_transition 0.17907.
Worst midpoint of related_pin_transition +1.7 ps at constrained_pin_transition 1.0019, related_pin_transition 0.13093.

## DR-QF: hold_rising rise_constraint

### Scans

Along constrained_pin_transition, at related_pin_transition 0.0186, 0.51636, 2.5074:

| constrained_pin_transition | 0.0186 | 0.51636 | 2.5074 |
|---|---|---|---|
| 0.0186 | -42.1 | 0.5 | 65.6 |
| 0.050693 | -54.3 | -11.4 | 53.9 |
| 0.082787 | -66.4 | -23.1 | 42.4 |
| 0.11488 | -78.0 | -34.5 | 31.4 |
| 0.14697 | -88.0 | -45.4 | 20.7 |
| 0.17907 | -96.6 | -55.5 | 10.7 |
| 0.21116 | -104.3 | -64.9 | 1.2 |
| 0.24325 | -111.2 | -73.5 | -7.6 |
| 0.27535 | -117.5 | -81.5 | -15.9 |
| 0.30744 | -123.3 | -88.9 | -23.6 |
| 0.33953 | -128.7 | -95.9 | -30.9 |
| 0.37163 | -133.7 | -102.6 | -37.8 |
| 0.40372 | -138.4 | -108.9 | -44.4 |
| 0.43581 | -142.9 | -115.0 | -50.6 |
| 0.46791 | -147.1 | -120.9 | -56.5 |
| 0.5 | -151.1 | -126.5 | -62.2 |
| 0.51636 | -153.1 | -129.3 | -65.1 |
| 0.75093 | -177.3 | -164.7 | -101.0 |
| 1.0019 | -197.2 | -195.5 | -132.9 |
| 1.2528 | -213.2 | -221.5 | -160.4 |
| 1.263 | -213.8 | -222.5 | -161.4 |
| 1.5037 | -226.5 | -244.0 | -184.7 |
| 1.7546 | -237.8 | -263.8 | -206.6 |
| 2.0055 | -247.4 | -281.3 | -226.6 |
| 2.2565 | -255.8 | -296.9 | -245.0 |
| 2.5074 | -263.1 | -311.0 | -262.1 |

Along related_pin_transition, at constrained_pin_transition 0.0186, 0.51636, 2.5074:

| related_pin_transition | 0.0186 | 0.51636 | 2.5074 |
|---|---|---|---|
| 0.0186 | -42.1 | -153.1 | -263.1 |
| 0.050693 | -34.5 | -148.1 | -261.2 |
| 0.082787 | -29.0 | -146.0 | -262.2 |
| 0.11488 | -25.3 | -146.8 | -267.8 |
| 0.14697 | -22.4 | -146.8 | -274.3 |
| 0.17907 | -19.8 | -145.8 | -280.4 |
| 0.21116 | -17.3 | -144.4 | -286.2 |
| 0.24325 | -15.1 | -142.9 | -291.8 |
| 0.27535 | -13.0 | -141.3 | -296.7 |
| 0.30744 | -11.0 | -139.6 | -300.9 |
| 0.33953 | -9.0 | -138.0 | -304.3 |
| 0.37163 | -7.2 | -136.4 | -306.8 |
| 0.40372 | -5.4 | -134.8 | -308.7 |
| 0.43581 | -3.6 | -133.2 | -309.8 |
| 0.46791 | -1.9 | -131.6 | -310.5 |
| 0.5 | -0.3 | -130.1 | -310.9 |
| 0.51636 | 0.5 | -129.3 | -311.0 |
| 0.75093 | 11.3 | -118.9 | -307.7 |
| 1.0019 | 21.4 | -109.1 | -301.0 |
| 1.2528 | 30.4 | -100.2 | -293.9 |
| 1.263 | 30.8 | -99.9 | -293.6 |
| 1.5037 | 38.6 | -92.1 | -286.9 |
| 1.7546 | 46.1 | -84.6 | -280.2 |
| 2.0055 | 53.0 | -77.7 | -273.8 |
| 2.2565 | 59.5 | -71.2 | -267.8 |
| 2.5074 | 65.6 | -65.1 | -262.1 |

### Round 1, 13 x 13

constrained_pin_transition: 0.0186, 0.11488, 0.17907, 0.27535, 0.37163, 0.51636, 0.75093, 1.0019, 1.263, 1.5037, 1.7546, 2.0055, 2.5074

related_pin_transition: 0.0186, 0.050693, 0.082787, 0.11488, 0.17907, 0.27535, 0.33953, 0.43581, 0.51636, 0.75093, 1.263, 1.7546, 2.5074

Worst cell centre +2.1 ps at constrained_pin_transition 0.633645, related_pin_transition 0.146975.
Worst midpoint of constrained_pin_transition +1.5 ps at constrained_pin_transition 0.63365, related_pin_transition 0.17907.
Worst midpoint of related_pin_transition +1.2 ps at constrained_pin_transition 1.5037, related_pin_transition 0.22721.

1 of 144 centres and 0 of 312 midpoints on grid lines lie more than 2 ps from interpolation.

| point | constrained_pin_transition | related_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|---|
| centre | 0.633645 | 0.146975 | -160.4 | -162.5 | +2.1 |

Moved: related_pin_transition 0.11488 to 0.14697, where its two intervals lie within 0.5 ps of the scans.

### Round 2, 13 x 13

constrained_pin_transition: 0.0186, 0.11488, 0.17907, 0.27535, 0.37163, 0.51636, 0.75093, 1.0019, 1.263, 1.5037, 1.7546, 2.0055, 2.5074

related_pin_transition: 0.0186, 0.050693, 0.082787, 0.14697, 0.17907, 0.27535, 0.33953, 0.43581, 0.51636, 0.75093, 1.263, 1.7546, 2.5074

Worst cell centre +1.9 ps at constrained_pin_transition 1.38335, related_pin_transition 0.22721.
Worst midpoint of constrained_pin_transition +1.5 ps at constrained_pin_transition 0.63365, related_pin_transition 0.14697.
Worst midpoint of related_pin_transition +1.2 ps at constrained_pin_transition 1.5037, related_pin_transition 0.22721.

0 of 144 centres and 0 of 312 midpoints on grid lines lie more than 2 ps from interpolation.

### Final grid, 13 x 13

| point | constrained_pin_transition | related_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|---|
| centre | 0.06674 | 0.0346465 | -56.1 | -56.0 | -0.1 |
| centre | 0.06674 | 0.06674 | -49.5 | -49.0 | -0.5 |
| centre | 0.06674 | 0.1148785 | -43.2 | -43.0 | -0.2 |
| centre | 0.06674 | 0.16302 | -38.5 | -38.5 | +0.0 |
| centre | 0.06674 | 0.22721 | -33.9 | -34.0 | +0.1 |
| centre | 0.06674 | 0.30744 | -28.5 | -28.5 | +0.0 |
| centre | 0.06674 | 0.38767 | -23.7 | -24.0 | +0.3 |
| centre | 0.06674 | 0.476085 | -19.0 | -19.0 | +0.0 |
| centre | 0.06674 | 0.633645 | -11.5 | -11.5 | +0.0 |
| centre | 0.06674 | 1.006965 | 3.8 | 4.0 | -0.2 |
| centre | 0.06674 | 1.5088 | 21.4 | 21.5 | -0.1 |
| centre | 0.06674 | 2.131 | 39.0 | 39.0 | +0.0 |
| centre | 0.146975 | 0.0346465 | -83.5 | -84.0 | +0.5 |
| centre | 0.146975 | 0.06674 | -77.1 | -77.5 | +0.4 |
| centre | 0.146975 | 0.1148785 | -71.2 | -71.5 | +0.2 |
| centre | 0.146975 | 0.16302 | -66.6 | -67.0 | +0.4 |
| centre | 0.146975 | 0.22721 | -61.9 | -62.0 | +0.1 |
| centre | 0.146975 | 0.30744 | -56.5 | -57.0 | +0.5 |
| centre | 0.146975 | 0.38767 | -51.8 | -52.0 | +0.2 |
| centre | 0.146975 | 0.476085 | -47.0 | -47.0 | +0.0 |
| centre | 0.146975 | 0.633645 | -39.5 | -39.5 | +0.0 |
| centre | 0.146975 | 1.006965 | -24.1 | -24.0 | -0.1 |
| centre | 0.146975 | 1.5088 | -6.4 | -6.5 | +0.1 |
| centre | 0.146975 | 2.131 | 11.4 | 11.5 | -0.1 |
| centre | 0.22721 | 0.0346465 | -103.8 | -104.5 | +0.8 |
| centre | 0.22721 | 0.06674 | -98.2 | -98.5 | +0.2 |
| centre | 0.22721 | 0.1148785 | -93.2 | -93.5 | +0.2 |
| centre | 0.22721 | 0.16302 | -89.2 | -90.0 | +0.8 |
| centre | 0.22721 | 0.22721 | -84.8 | -85.5 | +0.8 |
| centre | 0.22721 | 0.30744 | -79.6 | -80.5 | +0.9 |
| centre | 0.22721 | 0.38767 | -75.1 | -76.0 | +0.9 |
| centre | 0.22721 | 0.476085 | -70.5 | -71.0 | +0.5 |
| centre | 0.22721 | 0.633645 | -63.0 | -63.5 | +0.5 |
| centre | 0.22721 | 1.006965 | -47.6 | -48.0 | +0.4 |
| centre | 0.22721 | 1.5088 | -30.0 | -30.5 | +0.5 |
| centre | 0.22721 | 2.131 | -12.2 | -12.5 | +0.3 |
| centre | 0.32349 | 0.0346465 | -122.6 | -123.0 | +0.4 |
| centre | 0.32349 | 0.06674 | -118.0 | -118.0 | -0.0 |
| centre | 0.32349 | 0.1148785 | -114.4 | -115.0 | +0.6 |
| centre | 0.32349 | 0.16302 | -111.5 | -112.0 | +0.5 |
| centre | 0.32349 | 0.22721 | -107.5 | -108.0 | +0.5 |
| centre | 0.32349 | 0.30744 | -102.8 | -103.0 | +0.2 |
| centre | 0.32349 | 0.38767 | -98.5 | -98.5 | +0.0 |
| centre | 0.32349 | 0.476085 | -94.0 | -94.0 | +0.0 |
| centre | 0.32349 | 0.633645 | -86.6 | -87.0 | +0.4 |
| centre | 0.32349 | 1.006965 | -71.5 | -71.5 | +0.0 |
| centre | 0.32349 | 1.5088 | -54.1 | -54.5 | +0.4 |
| centre | 0.32349 | 2.131 | -36.5 | -36.5 | +0.0 |
| centre | 0.443995 | 0.0346465 | -140.6 | -141.0 | +0.4 |
| centre | 0.443995 | 0.06674 | -136.8 | -137.0 | +0.2 |
| centre | 0.443995 | 0.1148785 | -135.0 | -136.0 | +1.0 |
| centre | 0.443995 | 0.16302 | -133.8 | -134.5 | +0.8 |
| centre | 0.443995 | 0.22721 | -130.5 | -131.5 | +1.0 |
| centre | 0.443995 | 0.30744 | -126.4 | -127.0 | +0.6 |
| centre | 0.443995 | 0.38767 | -122.2 | -122.5 | +0.2 |
| centre | 0.443995 | 0.476085 | -117.8 | -118.5 | +0.7 |
| centre | 0.443995 | 0.633645 | -110.5 | -111.0 | +0.5 |
| centre | 0.443995 | 1.006965 | -95.6 | -96.0 | +0.4 |
| centre | 0.443995 | 1.5088 | -78.5 | -79.0 | +0.5 |
| centre | 0.443995 | 2.131 | -61.1 | -61.5 | +0.4 |
| centre | 0.633645 | 0.0346465 | -162.6 | -163.5 | +0.9 |
| centre | 0.633645 | 0.06674 | -159.4 | -159.5 | +0.1 |
| centre | 0.633645 | 0.1148785 | -159.8 | -161.0 | +1.2 |
| centre | 0.633645 | 0.16302 | -161.0 | -162.5 | +1.5 |
| centre | 0.633645 | 0.22721 | -159.5 | -161.0 | +1.5 |
| centre | 0.633645 | 0.30744 | -156.6 | -157.5 | +0.9 |
| centre | 0.633645 | 0.38767 | -152.9 | -154.0 | +1.1 |
| centre | 0.633645 | 0.476085 | -148.6 | -149.5 | +0.9 |
| centre | 0.633645 | 0.633645 | -141.6 | -142.5 | +0.9 |
| centre | 0.633645 | 1.006965 | -127.0 | -127.5 | +0.5 |
| centre | 0.633645 | 1.5088 | -110.0 | -110.5 | +0.5 |
| centre | 0.633645 | 2.131 | -92.8 | -93.0 | +0.2 |
| centre | 0.876415 | 0.0346465 | -184.7 | -185.5 | +0.8 |
| centre | 0.876415 | 0.06674 | -181.9 | -182.0 | +0.1 |
| centre | 0.876415 | 0.1148785 | -184.1 | -184.5 | +0.4 |
| centre | 0.876415 | 0.16302 | -188.0 | -189.0 | +1.0 |
| centre | 0.876415 | 0.22721 | -189.1 | -190.5 | +1.4 |
| centre | 0.876415 | 0.30744 | -188.2 | -189.0 | +0.8 |
| centre | 0.876415 | 0.38767 | -185.2 | -186.0 | +0.8 |
| centre | 0.876415 | 0.476085 | -181.6 | -182.5 | +0.9 |
| centre | 0.876415 | 0.633645 | -175.1 | -175.5 | +0.4 |
| centre | 0.876415 | 1.006965 | -160.8 | -161.0 | +0.2 |
| centre | 0.876415 | 1.5088 | -143.8 | -144.0 | +0.2 |
| centre | 0.876415 | 2.131 | -126.5 | -126.5 | +0.0 |
| centre | 1.13245 | 0.0346465 | -203.2 | -204.0 | +0.8 |
| centre | 1.13245 | 0.06674 | -200.8 | -200.5 | -0.2 |
| centre | 1.13245 | 0.1148785 | -204.0 | -204.0 | +0.0 |
| centre | 1.13245 | 0.16302 | -209.6 | -210.5 | +0.9 |
| centre | 1.13245 | 0.22721 | -213.5 | -215.0 | +1.5 |
| centre | 1.13245 | 0.30744 | -215.1 | -216.0 | +0.9 |
| centre | 1.13245 | 0.38767 | -213.2 | -214.0 | +0.8 |
| centre | 1.13245 | 0.476085 | -210.4 | -211.0 | +0.6 |
| centre | 1.13245 | 0.633645 | -204.4 | -205.0 | +0.6 |
| centre | 1.13245 | 1.006965 | -190.5 | -190.5 | +0.0 |
| centre | 1.13245 | 1.5088 | -173.8 | -174.0 | +0.2 |
| centre | 1.13245 | 2.131 | -156.5 | -156.5 | +0.0 |
| centre | 1.38335 | 0.0346465 | -218.2 | -218.5 | +0.2 |
| centre | 1.38335 | 0.06674 | -216.1 | -215.5 | -0.6 |
| centre | 1.38335 | 0.1148785 | -220.0 | -219.5 | -0.5 |
| centre | 1.38335 | 0.16302 | -226.5 | -227.0 | +0.5 |
| centre | 1.38335 | 0.22721 | -232.6 | -234.5 | +1.9 |
| centre | 1.38335 | 0.30744 | -236.9 | -237.5 | +0.6 |
| centre | 1.38335 | 0.38767 | -236.4 | -237.0 | +0.6 |
| centre | 1.38335 | 0.476085 | -234.4 | -234.5 | +0.1 |
| centre | 1.38335 | 0.633645 | -229.0 | -229.5 | +0.5 |
| centre | 1.38335 | 1.006965 | -215.9 | -216.0 | +0.1 |
| centre | 1.38335 | 1.5088 | -199.5 | -199.5 | +0.0 |
| centre | 1.38335 | 2.131 | -182.4 | -182.5 | +0.1 |
| centre | 1.62915 | 0.0346465 | -230.4 | -230.5 | +0.1 |
| centre | 1.62915 | 0.06674 | -228.6 | -228.0 | -0.6 |
| centre | 1.62915 | 0.1148785 | -233.1 | -233.0 | -0.1 |
| centre | 1.62915 | 0.16302 | -240.2 | -240.5 | +0.2 |
| centre | 1.62915 | 0.22721 | -248.1 | -249.5 | +1.4 |
| centre | 1.62915 | 0.30744 | -254.6 | -255.5 | +0.9 |
| centre | 1.62915 | 0.38767 | -255.6 | -256.5 | +0.9 |
| centre | 1.62915 | 0.476085 | -254.6 | -255.0 | +0.4 |
| centre | 1.62915 | 0.633645 | -250.0 | -250.5 | +0.5 |
| centre | 1.62915 | 1.006965 | -237.8 | -238.0 | +0.2 |
| centre | 1.62915 | 1.5088 | -221.9 | -222.0 | +0.1 |
| centre | 1.62915 | 2.131 | -205.0 | -205.0 | -0.0 |
| centre | 1.88005 | 0.0346465 | -240.9 | -241.5 | +0.6 |
| centre | 1.88005 | 0.06674 | -239.6 | -239.0 | -0.6 |
| centre | 1.88005 | 0.1148785 | -244.8 | -244.5 | -0.3 |
| centre | 1.88005 | 0.16302 | -252.5 | -253.0 | +0.5 |
| centre | 1.88005 | 0.22721 | -261.8 | -262.5 | +0.8 |
| centre | 1.88005 | 0.30744 | -270.2 | -271.0 | +0.8 |
| centre | 1.88005 | 0.38767 | -272.9 | -273.5 | +0.6 |
| centre | 1.88005 | 0.476085 | -272.9 | -273.5 | +0.6 |
| centre | 1.88005 | 0.633645 | -269.0 | -269.5 | +0.5 |
| centre | 1.88005 | 1.006965 | -257.8 | -258.0 | +0.2 |
| centre | 1.88005 | 1.5088 | -242.5 | -242.5 | +0.0 |
| centre | 1.88005 | 2.131 | -225.9 | -225.5 | -0.4 |
| centre | 2.25645 | 0.0346465 | -253.9 | -254.5 | +0.6 |
| centre | 2.25645 | 0.06674 | -253.1 | -253.0 | -0.1 |
| centre | 2.25645 | 0.1148785 | -259.1 | -259.0 | -0.1 |
| centre | 2.25645 | 0.16302 | -267.6 | -268.5 | +0.9 |
| centre | 2.25645 | 0.22721 | -278.1 | -279.5 | +1.4 |
| centre | 2.25645 | 0.30744 | -288.9 | -290.0 | +1.1 |
| centre | 2.25645 | 0.38767 | -293.9 | -295.5 | +1.6 |
| centre | 2.25645 | 0.476085 | -295.9 | -297.0 | +1.1 |
| centre | 2.25645 | 0.633645 | -293.6 | -295.0 | +1.4 |
| centre | 2.25645 | 1.006965 | -283.9 | -284.5 | +0.6 |
| centre | 2.25645 | 1.5088 | -269.5 | -270.0 | +0.5 |
| centre | 2.25645 | 2.131 | -253.4 | -253.5 | +0.1 |
| midpoint of constrained_pin_transition | 0.06674 | 0.0186 | -60.0 | -60.0 | +0.0 |
| midpoint of constrained_pin_transition | 0.06674 | 0.050693 | -52.2 | -52.5 | +0.3 |
| midpoint of constrained_pin_transition | 0.06674 | 0.082787 | -46.7 | -47.0 | +0.3 |
| midpoint of constrained_pin_transition | 0.06674 | 0.14697 | -39.8 | -40.0 | +0.2 |
| midpoint of constrained_pin_transition | 0.06674 | 0.17907 | -37.2 | -37.5 | +0.2 |
| midpoint of constrained_pin_transition | 0.06674 | 0.27535 | -30.5 | -30.5 | +0.0 |
| midpoint of constrained_pin_transition | 0.06674 | 0.33953 | -26.5 | -26.5 | +0.0 |
| midpoint of constrained_pin_transition | 0.06674 | 0.43581 | -21.0 | -21.0 | +0.0 |
| midpoint of constrained_pin_transition | 0.06674 | 0.51636 | -17.0 | -17.0 | +0.0 |
| midpoint of constrained_pin_transition | 0.06674 | 0.75093 | -6.0 | -6.0 | +0.0 |
| midpoint of constrained_pin_transition | 0.06674 | 1.263 | 13.5 | 13.5 | +0.0 |
| midpoint of constrained_pin_transition | 0.06674 | 1.7546 | 29.2 | 28.5 | +0.8 |
| midpoint of constrained_pin_transition | 0.06674 | 2.5074 | 48.8 | 48.5 | +0.2 |
| midpoint of constrained_pin_transition | 0.14697 | 0.0186 | -87.2 | -88.0 | +0.8 |
| midpoint of constrained_pin_transition | 0.14697 | 0.050693 | -79.7 | -80.5 | +0.8 |
| midpoint of constrained_pin_transition | 0.14697 | 0.082787 | -74.5 | -75.0 | +0.5 |
| midpoint of constrained_pin_transition | 0.14697 | 0.14697 | -68.0 | -68.5 | +0.5 |
| midpoint of constrained_pin_transition | 0.14697 | 0.17907 | -65.2 | -65.5 | +0.3 |
| midpoint of constrained_pin_transition | 0.14697 | 0.27535 | -58.5 | -59.0 | +0.5 |
| midpoint of constrained_pin_transition | 0.14697 | 0.33953 | -54.5 | -55.0 | +0.5 |
| midpoint of constrained_pin_transition | 0.14697 | 0.43581 | -49.0 | -49.5 | +0.5 |
| midpoint of constrained_pin_transition | 0.14697 | 0.51636 | -45.0 | -45.0 | +0.0 |
| midpoint of constrained_pin_transition | 0.14697 | 0.75093 | -34.0 | -34.0 | +0.0 |
| midpoint of constrained_pin_transition | 0.14697 | 1.263 | -14.2 | -14.5 | +0.3 |
| midpoint of constrained_pin_transition | 0.14697 | 1.7546 | 1.5 | 1.0 | +0.5 |
| midpoint of constrained_pin_transition | 0.14697 | 2.5074 | 21.3 | 21.0 | +0.3 |
| midpoint of constrained_pin_transition | 0.22721 | 0.0186 | -107.0 | -107.5 | +0.5 |
| midpoint of constrained_pin_transition | 0.22721 | 0.050693 | -100.5 | -101.0 | +0.5 |
| midpoint of constrained_pin_transition | 0.22721 | 0.082787 | -96.0 | -96.5 | +0.5 |
| midpoint of constrained_pin_transition | 0.22721 | 0.14697 | -90.5 | -91.0 | +0.5 |
| midpoint of constrained_pin_transition | 0.22721 | 0.17907 | -88.0 | -89.0 | +1.0 |
| midpoint of constrained_pin_transition | 0.22721 | 0.27535 | -81.5 | -82.5 | +1.0 |
| midpoint of constrained_pin_transition | 0.22721 | 0.33953 | -77.8 | -78.5 | +0.8 |
| midpoint of constrained_pin_transition | 0.22721 | 0.43581 | -72.5 | -73.0 | +0.5 |
| midpoint of constrained_pin_transition | 0.22721 | 0.51636 | -68.5 | -69.0 | +0.5 |
| midpoint of constrained_pin_transition | 0.22721 | 0.75093 | -57.5 | -58.5 | +1.0 |
| midpoint of constrained_pin_transition | 0.22721 | 1.263 | -37.8 | -38.5 | +0.8 |
| midpoint of constrained_pin_transition | 0.22721 | 1.7546 | -22.2 | -23.0 | +0.8 |
| midpoint of constrained_pin_transition | 0.22721 | 2.5074 | -2.3 | -3.0 | +0.7 |
| midpoint of constrained_pin_transition | 0.32349 | 0.0186 | -125.5 | -126.0 | +0.5 |
| midpoint of constrained_pin_transition | 0.32349 | 0.050693 | -119.8 | -120.5 | +0.8 |
| midpoint of constrained_pin_transition | 0.32349 | 0.082787 | -116.3 | -117.0 | +0.8 |
| midpoint of constrained_pin_transition | 0.32349 | 0.14697 | -112.5 | -113.0 | +0.5 |
| midpoint of constrained_pin_transition | 0.32349 | 0.17907 | -110.5 | -111.0 | +0.5 |
| midpoint of constrained_pin_transition | 0.32349 | 0.27535 | -104.5 | -105.0 | +0.5 |
| midpoint of constrained_pin_transition | 0.32349 | 0.33953 | -101.0 | -101.5 | +0.5 |
| midpoint of constrained_pin_transition | 0.32349 | 0.43581 | -96.0 | -96.0 | +0.0 |
| midpoint of constrained_pin_transition | 0.32349 | 0.51636 | -92.0 | -92.0 | +0.0 |
| midpoint of constrained_pin_transition | 0.32349 | 0.75093 | -81.2 | -81.5 | +0.2 |
| midpoint of constrained_pin_transition | 0.32349 | 1.263 | -61.8 | -62.5 | +0.8 |
| midpoint of constrained_pin_transition | 0.32349 | 1.7546 | -46.5 | -47.0 | +0.5 |
| midpoint of constrained_pin_transition | 0.32349 | 2.5074 | -26.5 | -27.0 | +0.5 |
| midpoint of constrained_pin_transition | 0.444 | 0.0186 | -143.3 | -144.0 | +0.7 |
| midpoint of constrained_pin_transition | 0.444 | 0.050693 | -138.0 | -138.5 | +0.5 |
| midpoint of constrained_pin_transition | 0.444 | 0.082787 | -135.5 | -136.0 | +0.5 |
| midpoint of constrained_pin_transition | 0.444 | 0.14697 | -134.5 | -135.0 | +0.5 |
| midpoint of constrained_pin_transition | 0.444 | 0.17907 | -133.0 | -134.0 | +1.0 |
| midpoint of constrained_pin_transition | 0.444 | 0.27535 | -128.0 | -128.5 | +0.5 |
| midpoint of constrained_pin_transition | 0.444 | 0.33953 | -124.8 | -125.0 | +0.2 |
| midpoint of constrained_pin_transition | 0.444 | 0.43581 | -119.8 | -120.5 | +0.7 |
| midpoint of constrained_pin_transition | 0.444 | 0.51636 | -115.8 | -116.5 | +0.7 |
| midpoint of constrained_pin_transition | 0.444 | 0.75093 | -105.3 | -106.0 | +0.7 |
| midpoint of constrained_pin_transition | 0.444 | 1.263 | -86.0 | -87.0 | +1.0 |
| midpoint of constrained_pin_transition | 0.444 | 1.7546 | -71.0 | -71.5 | +0.5 |
| midpoint of constrained_pin_transition | 0.444 | 2.5074 | -51.3 | -52.0 | +0.7 |
| midpoint of constrained_pin_transition | 0.63365 | 0.0186 | -165.0 | -166.0 | +1.0 |
| midpoint of constrained_pin_transition | 0.63365 | 0.050693 | -160.3 | -161.0 | +0.7 |
| midpoint of constrained_pin_transition | 0.63365 | 0.082787 | -158.5 | -159.0 | +0.5 |
| midpoint of constrained_pin_transition | 0.63365 | 0.14697 | -161.0 | -162.5 | +1.5 |
| midpoint of constrained_pin_transition | 0.63365 | 0.17907 | -161.0 | -162.5 | +1.5 |
| midpoint of constrained_pin_transition | 0.63365 | 0.27535 | -158.0 | -159.0 | +1.0 |
| midpoint of constrained_pin_transition | 0.63365 | 0.33953 | -155.3 | -156.0 | +0.7 |
| midpoint of constrained_pin_transition | 0.63365 | 0.43581 | -150.5 | -151.5 | +1.0 |
| midpoint of constrained_pin_transition | 0.63365 | 0.51636 | -146.8 | -148.0 | +1.2 |
| midpoint of constrained_pin_transition | 0.63365 | 0.75093 | -136.5 | -137.5 | +1.0 |
| midpoint of constrained_pin_transition | 0.63365 | 1.263 | -117.5 | -118.5 | +1.0 |
| midpoint of constrained_pin_transition | 0.63365 | 1.7546 | -102.5 | -103.5 | +1.0 |
| midpoint of constrained_pin_transition | 0.63365 | 2.5074 | -83.0 | -84.0 | +1.0 |
| midpoint of constrained_pin_transition | 0.87641 | 0.0186 | -187.0 | -187.5 | +0.5 |
| midpoint of constrained_pin_transition | 0.87641 | 0.050693 | -182.5 | -183.0 | +0.5 |
| midpoint of constrained_pin_transition | 0.87641 | 0.082787 | -181.2 | -182.0 | +0.8 |
| midpoint of constrained_pin_transition | 0.87641 | 0.14697 | -187.0 | -188.0 | +1.0 |
| midpoint of constrained_pin_transition | 0.87641 | 0.17907 | -189.0 | -190.0 | +1.0 |
| midpoint of constrained_pin_transition | 0.87641 | 0.27535 | -189.2 | -190.0 | +0.8 |
| midpoint of constrained_pin_transition | 0.87641 | 0.33953 | -187.2 | -188.0 | +0.8 |
| midpoint of constrained_pin_transition | 0.87641 | 0.43581 | -183.2 | -184.0 | +0.8 |
| midpoint of constrained_pin_transition | 0.87641 | 0.51636 | -180.0 | -180.5 | +0.5 |
| midpoint of constrained_pin_transition | 0.87641 | 0.75093 | -170.2 | -171.0 | +0.8 |
| midpoint of constrained_pin_transition | 0.87641 | 1.263 | -151.2 | -152.0 | +0.8 |
| midpoint of constrained_pin_transition | 0.87641 | 1.7546 | -136.2 | -137.0 | +0.8 |
| midpoint of constrained_pin_transition | 0.87641 | 2.5074 | -116.7 | -117.5 | +0.8 |
| midpoint of constrained_pin_transition | 1.1324 | 0.0186 | -205.2 | -205.5 | +0.3 |
| midpoint of constrained_pin_transition | 1.1324 | 0.050693 | -201.2 | -201.5 | +0.3 |
| midpoint of constrained_pin_transition | 1.1324 | 0.082787 | -200.2 | -200.5 | +0.3 |
| midpoint of constrained_pin_transition | 1.1324 | 0.14697 | -207.7 | -208.5 | +0.8 |
| midpoint of constrained_pin_transition | 1.1324 | 0.17907 | -211.5 | -212.0 | +0.5 |
| midpoint of constrained_pin_transition | 1.1324 | 0.27535 | -215.5 | -216.0 | +0.5 |
| midpoint of constrained_pin_transition | 1.1324 | 0.33953 | -214.7 | -215.0 | +0.3 |
| midpoint of constrained_pin_transition | 1.1324 | 0.43581 | -211.7 | -212.5 | +0.8 |
| midpoint of constrained_pin_transition | 1.1324 | 0.51636 | -209.0 | -209.5 | +0.5 |
| midpoint of constrained_pin_transition | 1.1324 | 0.75093 | -199.7 | -200.0 | +0.3 |
| midpoint of constrained_pin_transition | 1.1324 | 1.263 | -181.2 | -182.0 | +0.8 |
| midpoint of constrained_pin_transition | 1.1324 | 1.7546 | -166.2 | -167.0 | +0.8 |
| midpoint of constrained_pin_transition | 1.1324 | 2.5074 | -146.7 | -147.5 | +0.8 |
| midpoint of constrained_pin_transition | 1.3834 | 0.0186 | -220.0 | -220.0 | -0.0 |
| midpoint of constrained_pin_transition | 1.3834 | 0.050693 | -216.5 | -216.5 | -0.0 |
| midpoint of constrained_pin_transition | 1.3834 | 0.082787 | -215.8 | -216.0 | +0.2 |
| midpoint of constrained_pin_transition | 1.3834 | 0.14697 | -224.3 | -224.5 | +0.2 |
| midpoint of constrained_pin_transition | 1.3834 | 0.17907 | -228.8 | -229.0 | +0.2 |
| midpoint of constrained_pin_transition | 1.3834 | 0.27535 | -236.5 | -237.0 | +0.5 |
| midpoint of constrained_pin_transition | 1.3834 | 0.33953 | -237.3 | -237.5 | +0.2 |
| midpoint of constrained_pin_transition | 1.3834 | 0.43581 | -235.5 | -236.0 | +0.5 |
| midpoint of constrained_pin_transition | 1.3834 | 0.51636 | -233.3 | -233.5 | +0.2 |
| midpoint of constrained_pin_transition | 1.3834 | 0.75093 | -224.8 | -225.0 | +0.2 |
| midpoint of constrained_pin_transition | 1.3834 | 1.263 | -207.0 | -207.0 | -0.0 |
| midpoint of constrained_pin_transition | 1.3834 | 1.7546 | -192.0 | -192.5 | +0.5 |
| midpoint of constrained_pin_transition | 1.3834 | 2.5074 | -172.8 | -173.0 | +0.2 |
| midpoint of constrained_pin_transition | 1.6292 | 0.0186 | -232.0 | -232.0 | -0.0 |
| midpoint of constrained_pin_transition | 1.6292 | 0.050693 | -228.8 | -229.0 | +0.2 |
| midpoint of constrained_pin_transition | 1.6292 | 0.082787 | -228.5 | -228.5 | -0.0 |
| midpoint of constrained_pin_transition | 1.6292 | 0.14697 | -237.8 | -238.0 | +0.2 |
| midpoint of constrained_pin_transition | 1.6292 | 0.17907 | -242.8 | -243.0 | +0.2 |
| midpoint of constrained_pin_transition | 1.6292 | 0.27535 | -253.5 | -254.0 | +0.5 |
| midpoint of constrained_pin_transition | 1.6292 | 0.33953 | -255.8 | -256.5 | +0.7 |
| midpoint of constrained_pin_transition | 1.6292 | 0.43581 | -255.5 | -256.0 | +0.5 |
| midpoint of constrained_pin_transition | 1.6292 | 0.51636 | -253.8 | -254.0 | +0.2 |
| midpoint of constrained_pin_transition | 1.6292 | 0.75093 | -246.3 | -246.5 | +0.2 |
| midpoint of constrained_pin_transition | 1.6292 | 1.263 | -229.3 | -229.5 | +0.2 |
| midpoint of constrained_pin_transition | 1.6292 | 1.7546 | -214.5 | -214.5 | -0.0 |
| midpoint of constrained_pin_transition | 1.6292 | 2.5074 | -195.5 | -195.5 | -0.0 |
| midpoint of constrained_pin_transition | 1.88 | 0.0186 | -242.2 | -242.5 | +0.3 |
| midpoint of constrained_pin_transition | 1.88 | 0.050693 | -239.5 | -239.5 | +0.0 |
| midpoint of constrained_pin_transition | 1.88 | 0.082787 | -239.7 | -240.0 | +0.3 |
| midpoint of constrained_pin_transition | 1.88 | 0.14697 | -249.7 | -250.0 | +0.3 |
| midpoint of constrained_pin_transition | 1.88 | 0.17907 | -255.2 | -255.5 | +0.3 |
| midpoint of constrained_pin_transition | 1.88 | 0.27535 | -268.2 | -268.5 | +0.3 |
| midpoint of constrained_pin_transition | 1.88 | 0.33953 | -272.2 | -272.5 | +0.3 |
| midpoint of constrained_pin_transition | 1.88 | 0.43581 | -273.5 | -273.5 | +0.0 |
| midpoint of constrained_pin_transition | 1.88 | 0.51636 | -272.2 | -272.5 | +0.3 |
| midpoint of constrained_pin_transition | 1.88 | 0.75093 | -265.7 | -266.0 | +0.3 |
| midpoint of constrained_pin_transition | 1.88 | 1.263 | -249.7 | -249.5 | -0.2 |
| midpoint of constrained_pin_transition | 1.88 | 1.7546 | -235.2 | -235.5 | +0.3 |
| midpoint of constrained_pin_transition | 1.88 | 2.5074 | -216.5 | -216.5 | +0.0 |
| midpoint of constrained_pin_transition | 2.2565 | 0.0186 | -255.0 | -255.5 | +0.5 |
| midpoint of constrained_pin_transition | 2.2565 | 0.050693 | -252.8 | -253.5 | +0.7 |
| midpoint of constrained_pin_transition | 2.2565 | 0.082787 | -253.5 | -254.0 | +0.5 |
| midpoint of constrained_pin_transition | 2.2565 | 0.14697 | -264.8 | -265.5 | +0.7 |
| midpoint of constrained_pin_transition | 2.2565 | 0.17907 | -270.5 | -271.0 | +0.5 |
| midpoint of constrained_pin_transition | 2.2565 | 0.27535 | -285.8 | -286.5 | +0.7 |
| midpoint of constrained_pin_transition | 2.2565 | 0.33953 | -292.0 | -293.0 | +1.0 |
| midpoint of constrained_pin_transition | 2.2565 | 0.43581 | -295.8 | -296.5 | +0.7 |
| midpoint of constrained_pin_transition | 2.2565 | 0.51636 | -296.0 | -296.5 | +0.5 |
| midpoint of constrained_pin_transition | 2.2565 | 0.75093 | -291.3 | -292.0 | +0.7 |
| midpoint of constrained_pin_transition | 2.2565 | 1.263 | -276.5 | -277.0 | +0.5 |
| midpoint of constrained_pin_transition | 2.2565 | 1.7546 | -262.5 | -263.0 | +0.5 |
| midpoint of constrained_pin_transition | 2.2565 | 2.5074 | -244.3 | -245.0 | +0.7 |
| midpoint of related_pin_transition | 0.0186 | 0.034646 | -38.3 | -38.0 | -0.3 |
| midpoint of related_pin_transition | 0.11488 | 0.034646 | -74.0 | -73.5 | -0.5 |
| midpoint of related_pin_transition | 0.17907 | 0.034646 | -93.0 | -93.0 | -0.0 |
| midpoint of related_pin_transition | 0.27535 | 0.034646 | -114.5 | -114.5 | -0.0 |
| midpoint of related_pin_transition | 0.37163 | 0.034646 | -130.8 | -131.0 | +0.2 |
| midpoint of related_pin_transition | 0.51636 | 0.034646 | -150.5 | -150.5 | -0.0 |
| midpoint of related_pin_transition | 0.75093 | 0.034646 | -174.8 | -175.0 | +0.2 |
| midpoint of related_pin_transition | 1.0019 | 0.034646 | -194.8 | -195.0 | +0.2 |
| midpoint of related_pin_transition | 1.263 | 0.034646 | -211.8 | -212.0 | +0.2 |
| midpoint of related_pin_transition | 1.5037 | 0.034646 | -224.8 | -224.5 | -0.3 |
| midpoint of related_pin_transition | 1.7546 | 0.034646 | -236.0 | -236.0 | -0.0 |
| midpoint of related_pin_transition | 2.0055 | 0.034646 | -245.8 | -246.0 | +0.2 |
| midpoint of related_pin_transition | 2.5074 | 0.034646 | -262.0 | -262.0 | -0.0 |
| midpoint of related_pin_transition | 0.0186 | 0.06674 | -31.8 | -31.0 | -0.7 |
| midpoint of related_pin_transition | 0.11488 | 0.06674 | -67.2 | -67.0 | -0.2 |
| midpoint of related_pin_transition | 0.17907 | 0.06674 | -87.0 | -86.5 | -0.5 |
| midpoint of related_pin_transition | 0.27535 | 0.06674 | -109.5 | -109.0 | -0.5 |
| midpoint of related_pin_transition | 0.37163 | 0.06674 | -126.5 | -126.0 | -0.5 |
| midpoint of related_pin_transition | 0.51636 | 0.06674 | -147.0 | -146.0 | -1.0 |
| midpoint of related_pin_transition | 0.75093 | 0.06674 | -171.8 | -171.0 | -0.8 |
| midpoint of related_pin_transition | 1.0019 | 0.06674 | -192.0 | -191.5 | -0.5 |
| midpoint of related_pin_transition | 1.263 | 0.06674 | -209.5 | -208.5 | -1.0 |
| midpoint of related_pin_transition | 1.5037 | 0.06674 | -222.8 | -222.0 | -0.8 |
| midpoint of related_pin_transition | 1.7546 | 0.06674 | -234.5 | -233.5 | -1.0 |
| midpoint of related_pin_transition | 2.0055 | 0.06674 | -244.7 | -244.0 | -0.8 |
| midpoint of related_pin_transition | 2.5074 | 0.06674 | -261.5 | -260.5 | -1.0 |
| midpoint of related_pin_transition | 0.0186 | 0.11488 | -25.5 | -25.0 | -0.5 |
| midpoint of related_pin_transition | 0.11488 | 0.11488 | -61.0 | -60.5 | -0.5 |
| midpoint of related_pin_transition | 0.17907 | 0.11488 | -81.5 | -81.0 | -0.5 |
| midpoint of related_pin_transition | 0.27535 | 0.11488 | -105.0 | -105.0 | +0.0 |
| midpoint of related_pin_transition | 0.37163 | 0.11488 | -123.7 | -124.0 | +0.3 |
| midpoint of related_pin_transition | 0.51636 | 0.11488 | -146.3 | -146.5 | +0.2 |
| midpoint of related_pin_transition | 0.75093 | 0.11488 | -173.3 | -173.0 | -0.3 |
| midpoint of related_pin_transition | 1.0019 | 0.11488 | -195.0 | -194.5 | -0.5 |
| midpoint of related_pin_transition | 1.263 | 0.11488 | -213.0 | -212.5 | -0.5 |
| midpoint of related_pin_transition | 1.5037 | 0.11488 | -227.0 | -226.5 | -0.5 |
| midpoint of related_pin_transition | 1.7546 | 0.11488 | -239.3 | -239.0 | -0.3 |
| midpoint of related_pin_transition | 2.0055 | 0.11488 | -250.3 | -249.5 | -0.8 |
| midpoint of related_pin_transition | 2.5074 | 0.11488 | -268.0 | -267.5 | -0.5 |
| midpoint of related_pin_transition | 0.0186 | 0.16302 | -20.8 | -21.0 | +0.2 |
| midpoint of related_pin_transition | 0.11488 | 0.16302 | -56.2 | -56.0 | -0.2 |
| midpoint of related_pin_transition | 0.17907 | 0.16302 | -77.0 | -77.0 | +0.0 |
| midpoint of related_pin_transition | 0.27535 | 0.16302 | -101.5 | -101.5 | +0.0 |
| midpoint of related_pin_transition | 0.37163 | 0.16302 | -121.5 | -121.5 | +0.0 |
| midpoint of related_pin_transition | 0.51636 | 0.16302 | -146.0 | -146.0 | +0.0 |
| midpoint of related_pin_transition | 0.75093 | 0.16302 | -176.0 | -176.5 | +0.5 |
| midpoint of related_pin_transition | 1.0019 | 0.16302 | -200.0 | -200.0 | +0.0 |
| midpoint of related_pin_transition | 1.263 | 0.16302 | -219.2 | -219.5 | +0.2 |
| midpoint of related_pin_transition | 1.5037 | 0.16302 | -233.8 | -234.0 | +0.3 |
| midpoint of related_pin_transition | 1.7546 | 0.16302 | -246.8 | -247.0 | +0.2 |
| midpoint of related_pin_transition | 2.0055 | 0.16302 | -258.2 | -258.5 | +0.2 |
| midpoint of related_pin_transition | 2.5074 | 0.16302 | -277.0 | -277.0 | +0.0 |
| midpoint of related_pin_transition | 0.0186 | 0.22721 | -16.2 | -16.0 | -0.2 |
| midpoint of related_pin_transition | 0.11488 | 0.22721 | -51.5 | -51.0 | -0.5 |
| midpoint of related_pin_transition | 0.17907 | 0.22721 | -72.2 | -72.0 | -0.2 |
| midpoint of related_pin_transition | 0.27535 | 0.22721 | -97.2 | -97.0 | -0.2 |
| midpoint of related_pin_transition | 0.37163 | 0.22721 | -117.8 | -118.0 | +0.2 |
| midpoint of related_pin_transition | 0.51636 | 0.22721 | -143.2 | -143.5 | +0.2 |
| midpoint of related_pin_transition | 0.75093 | 0.22721 | -175.8 | -176.5 | +0.8 |
| midpoint of related_pin_transition | 1.0019 | 0.22721 | -202.5 | -203.5 | +1.0 |
| midpoint of related_pin_transition | 1.263 | 0.22721 | -224.5 | -225.5 | +1.0 |
| midpoint of related_pin_transition | 1.5037 | 0.22721 | -240.8 | -242.0 | +1.2 |
| midpoint of related_pin_transition | 1.7546 | 0.22721 | -255.5 | -256.5 | +1.0 |
| midpoint of related_pin_transition | 2.0055 | 0.22721 | -268.0 | -268.5 | +0.5 |
| midpoint of related_pin_transition | 2.5074 | 0.22721 | -288.2 | -289.0 | +0.8 |
| midpoint of related_pin_transition | 0.0186 | 0.30744 | -11.0 | -11.0 | +0.0 |
| midpoint of related_pin_transition | 0.11488 | 0.30744 | -46.0 | -46.0 | +0.0 |
| midpoint of related_pin_transition | 0.17907 | 0.30744 | -67.0 | -67.0 | +0.0 |
| midpoint of related_pin_transition | 0.27535 | 0.30744 | -92.2 | -92.5 | +0.2 |
| midpoint of related_pin_transition | 0.37163 | 0.30744 | -113.2 | -113.0 | -0.2 |
| midpoint of related_pin_transition | 0.51636 | 0.30744 | -139.5 | -139.5 | +0.0 |
| midpoint of related_pin_transition | 0.75093 | 0.30744 | -173.8 | -173.5 | -0.2 |
| midpoint of related_pin_transition | 1.0019 | 0.30744 | -202.8 | -203.0 | +0.2 |
| midpoint of related_pin_transition | 1.263 | 0.30744 | -227.5 | -227.5 | +0.0 |
| midpoint of related_pin_transition | 1.5037 | 0.30744 | -246.2 | -246.5 | +0.2 |
| midpoint of related_pin_transition | 1.7546 | 0.30744 | -263.0 | -263.5 | +0.5 |
| midpoint of related_pin_transition | 2.0055 | 0.30744 | -277.5 | -278.0 | +0.5 |
| midpoint of related_pin_transition | 2.5074 | 0.30744 | -300.2 | -300.5 | +0.2 |
| midpoint of related_pin_transition | 0.0186 | 0.38767 | -6.2 | -6.0 | -0.2 |
| midpoint of related_pin_transition | 0.11488 | 0.38767 | -41.2 | -41.0 | -0.2 |
| midpoint of related_pin_transition | 0.17907 | 0.38767 | -62.2 | -62.0 | -0.2 |
| midpoint of related_pin_transition | 0.27535 | 0.38767 | -88.0 | -88.0 | +0.0 |
| midpoint of related_pin_transition | 0.37163 | 0.38767 | -109.0 | -109.0 | +0.0 |
| midpoint of related_pin_transition | 0.51636 | 0.38767 | -135.5 | -135.5 | +0.0 |
| midpoint of related_pin_transition | 0.75093 | 0.38767 | -170.2 | -170.0 | -0.2 |
| midpoint of related_pin_transition | 1.0019 | 0.38767 | -200.2 | -200.5 | +0.2 |
| midpoint of related_pin_transition | 1.263 | 0.38767 | -226.2 | -226.5 | +0.2 |
| midpoint of related_pin_transition | 1.5037 | 0.38767 | -246.5 | -247.0 | +0.5 |
| midpoint of related_pin_transition | 1.7546 | 0.38767 | -264.8 | -265.5 | +0.8 |
| midpoint of related_pin_transition | 2.0055 | 0.38767 | -281.0 | -281.5 | +0.5 |
| midpoint of related_pin_transition | 2.5074 | 0.38767 | -306.8 | -307.5 | +0.8 |
| midpoint of related_pin_transition | 0.0186 | 0.47608 | -1.5 | -1.5 | -0.0 |
| midpoint of related_pin_transition | 0.11488 | 0.47608 | -36.5 | -36.5 | -0.0 |
| midpoint of related_pin_transition | 0.17907 | 0.47608 | -57.5 | -57.5 | -0.0 |
| midpoint of related_pin_transition | 0.27535 | 0.47608 | -83.5 | -83.0 | -0.5 |
| midpoint of related_pin_transition | 0.37163 | 0.47608 | -104.5 | -104.5 | -0.0 |
| midpoint of related_pin_transition | 0.51636 | 0.47608 | -131.0 | -131.0 | -0.0 |
| midpoint of related_pin_transition | 0.75093 | 0.47608 | -166.3 | -166.5 | +0.2 |
| midpoint of related_pin_transition | 1.0019 | 0.47608 | -197.0 | -197.0 | -0.0 |
| midpoint of related_pin_transition | 1.263 | 0.47608 | -223.8 | -223.5 | -0.3 |
| midpoint of related_pin_transition | 1.5037 | 0.47608 | -245.0 | -245.0 | -0.0 |
| midpoint of related_pin_transition | 1.7546 | 0.47608 | -264.3 | -264.5 | +0.2 |
| midpoint of related_pin_transition | 2.0055 | 0.47608 | -281.5 | -281.5 | -0.0 |
| midpoint of related_pin_transition | 2.5074 | 0.47608 | -310.2 | -310.5 | +0.3 |
| midpoint of related_pin_transition | 0.0186 | 0.63365 | 6.0 | 6.5 | -0.5 |
| midpoint of related_pin_transition | 0.11488 | 0.63365 | -29.0 | -28.5 | -0.5 |
| midpoint of related_pin_transition | 0.17907 | 0.63365 | -50.0 | -49.5 | -0.5 |
| midpoint of related_pin_transition | 0.27535 | 0.63365 | -76.0 | -76.0 | +0.0 |
| midpoint of related_pin_transition | 0.37163 | 0.63365 | -97.2 | -97.0 | -0.2 |
| midpoint of related_pin_transition | 0.51636 | 0.63365 | -123.7 | -124.0 | +0.3 |
| midpoint of related_pin_transition | 0.75093 | 0.63365 | -159.5 | -159.5 | +0.0 |
| midpoint of related_pin_transition | 1.0019 | 0.63365 | -190.7 | -190.5 | -0.2 |
| midpoint of related_pin_transition | 1.263 | 0.63365 | -218.0 | -218.0 | +0.0 |
| midpoint of related_pin_transition | 1.5037 | 0.63365 | -240.0 | -240.0 | +0.0 |
| midpoint of related_pin_transition | 1.7546 | 0.63365 | -260.0 | -260.5 | +0.5 |
| midpoint of related_pin_transition | 2.0055 | 0.63365 | -278.0 | -278.5 | +0.5 |
| midpoint of related_pin_transition | 2.5074 | 0.63365 | -309.2 | -310.0 | +0.8 |
| midpoint of related_pin_transition | 0.0186 | 1.007 | 21.3 | 22.0 | -0.7 |
| midpoint of related_pin_transition | 0.11488 | 1.007 | -13.7 | -13.0 | -0.7 |
| midpoint of related_pin_transition | 0.17907 | 1.007 | -34.5 | -34.0 | -0.5 |
| midpoint of related_pin_transition | 0.27535 | 1.007 | -60.7 | -60.5 | -0.2 |
| midpoint of related_pin_transition | 0.37163 | 1.007 | -82.2 | -81.5 | -0.7 |
| midpoint of related_pin_transition | 0.51636 | 1.007 | -109.0 | -108.5 | -0.5 |
| midpoint of related_pin_transition | 0.75093 | 1.007 | -145.0 | -144.5 | -0.5 |
| midpoint of related_pin_transition | 1.0019 | 1.007 | -176.5 | -176.0 | -0.5 |
| midpoint of related_pin_transition | 1.263 | 1.007 | -204.5 | -204.0 | -0.5 |
| midpoint of related_pin_transition | 1.5037 | 1.007 | -227.2 | -227.0 | -0.2 |
| midpoint of related_pin_transition | 1.7546 | 1.007 | -248.2 | -248.0 | -0.2 |
| midpoint of related_pin_transition | 2.0055 | 1.007 | -267.2 | -267.0 | -0.2 |
| midpoint of related_pin_transition | 2.5074 | 1.007 | -300.5 | -300.5 | +0.0 |
| midpoint of related_pin_transition | 0.0186 | 1.5088 | 38.8 | 39.0 | -0.2 |
| midpoint of related_pin_transition | 0.11488 | 1.5088 | 4.0 | 4.5 | -0.5 |
| midpoint of related_pin_transition | 0.17907 | 1.5088 | -16.8 | -16.5 | -0.2 |
| midpoint of related_pin_transition | 0.27535 | 1.5088 | -43.2 | -43.0 | -0.2 |
| midpoint of related_pin_transition | 0.37163 | 1.5088 | -65.0 | -64.5 | -0.5 |
| midpoint of related_pin_transition | 0.51636 | 1.5088 | -92.0 | -91.5 | -0.5 |
| midpoint of related_pin_transition | 0.75093 | 1.5088 | -128.0 | -127.5 | -0.5 |
| midpoint of related_pin_transition | 1.0019 | 1.5088 | -159.5 | -159.5 | +0.0 |
| midpoint of related_pin_transition | 1.263 | 1.5088 | -188.0 | -187.5 | -0.5 |
| midpoint of related_pin_transition | 1.5037 | 1.5088 | -211.0 | -210.5 | -0.5 |
| midpoint of related_pin_transition | 1.7546 | 1.5088 | -232.8 | -232.5 | -0.2 |
| midpoint of related_pin_transition | 2.0055 | 1.5088 | -252.2 | -252.0 | -0.2 |
| midpoint of related_pin_transition | 2.5074 | 1.5088 | -286.8 | -286.5 | -0.2 |
| midpoint of related_pin_transition | 0.0186 | 2.131 | 56.2 | 56.5 | -0.3 |
| midpoint of related_pin_transition | 0.11488 | 2.131 | 21.7 | 22.0 | -0.3 |
| midpoint of related_pin_transition | 0.17907 | 2.131 | 1.0 | 1.5 | -0.5 |
| midpoint of related_pin_transition | 0.27535 | 2.131 | -25.5 | -25.0 | -0.5 |
| midpoint of related_pin_transition | 0.37163 | 2.131 | -47.5 | -47.0 | -0.5 |
| midpoint of related_pin_transition | 0.51636 | 2.131 | -74.8 | -74.0 | -0.8 |
| midpoint of related_pin_transition | 0.75093 | 2.131 | -110.8 | -110.0 | -0.8 |
| midpoint of related_pin_transition | 1.0019 | 2.131 | -142.2 | -142.0 | -0.2 |
| midpoint of related_pin_transition | 1.263 | 2.131 | -170.8 | -170.5 | -0.2 |
| midpoint of related_pin_transition | 1.5037 | 2.131 | -194.0 | -193.5 | -0.5 |
| midpoint of related_pin_transition | 1.7546 | 2.131 | -216.0 | -215.5 | -0.5 |
| midpoint of related_pin_transition | 2.0055 | 2.131 | -235.8 | -235.5 | -0.2 |
| midpoint of related_pin_transition | 2.5074 | 2.131 | -271.0 | -270.5 | -0.5 |

Worst cell centre +1.9 ps at constrained_pin_transition 1.38335, related_pin_transition 0.22721.
Worst midpoint of constrained_pin_transition +1.5 ps at constrained_pin_transition 0.63365, related_pin_transition 0.14697.
Worst midpoint of related_pin_transition +1.2 ps at constrained_pin_transition 1.5037, related_pin_transition 0.22721.

## DF-QF: setup_rising fall_constraint

### Round 1, 10 x 12

constrained_pin_transition: 0.0186, 0.17907, 0.33953, 0.51636, 0.75093, 1.0019, 1.263, 1.5037, 2.0055, 2.5074

related_pin_transition: 0.0186, 0.082787, 0.14697, 0.24325, 0.37163, 0.51636, 0.75093, 1.0019, 1.2528, 1.263, 1.7546, 2.5074

Worst cell centre -1.8 ps at constrained_pin_transition 1.7546, related_pin_transition 1.2579.
Worst midpoint of constrained_pin_transition -1.8 ps at constrained_pin_transition 1.7546, related_pin_transition 0.75093.
Worst midpoint of related_pin_transition +1.5 ps at constrained_pin_transition 1.0019, related_pin_transition 2.131.

0 of 99 centres and 0 of 218 midpoints on grid lines lie more than 2 ps from interpolation.

### Final grid, 10 x 12

| point | constrained_pin_transition | related_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|---|
| centre | 0.098835 | 0.0506935 | 138.6 | 139.0 | -0.4 |
| centre | 0.098835 | 0.1148785 | 112.6 | 112.0 | +0.6 |
| centre | 0.098835 | 0.19511 | 88.6 | 88.5 | +0.1 |
| centre | 0.098835 | 0.30744 | 63.2 | 63.0 | +0.2 |
| centre | 0.098835 | 0.443995 | 38.6 | 38.5 | +0.1 |
| centre | 0.098835 | 0.633645 | 11.6 | 11.5 | +0.1 |
| centre | 0.098835 | 0.876415 | -16.7 | -16.5 | -0.2 |
| centre | 0.098835 | 1.12735 | -41.2 | -41.0 | -0.2 |
| centre | 0.098835 | 1.2579 | -53.0 | -52.0 | -1.0 |
| centre | 0.098835 | 1.5088 | -71.9 | -71.5 | -0.4 |
| centre | 0.098835 | 2.131 | -112.6 | -112.5 | -0.1 |
| centre | 0.2593 | 0.0506935 | 201.8 | 203.0 | -1.2 |
| centre | 0.2593 | 0.1148785 | 176.0 | 176.5 | -0.5 |
| centre | 0.2593 | 0.19511 | 152.2 | 152.5 | -0.2 |
| centre | 0.2593 | 0.30744 | 126.9 | 127.0 | -0.1 |
| centre | 0.2593 | 0.443995 | 102.0 | 102.5 | -0.5 |
| centre | 0.2593 | 0.633645 | 74.6 | 74.5 | +0.1 |
| centre | 0.2593 | 0.876415 | 45.6 | 46.0 | -0.4 |
| centre | 0.2593 | 1.12735 | 20.6 | 21.0 | -0.4 |
| centre | 0.2593 | 1.2579 | 8.8 | 9.5 | -0.8 |
| centre | 0.2593 | 1.5088 | -10.4 | -10.5 | +0.1 |
| centre | 0.2593 | 2.131 | -51.6 | -52.0 | +0.4 |
| centre | 0.427945 | 0.0506935 | 257.4 | 258.5 | -1.1 |
| centre | 0.427945 | 0.1148785 | 232.0 | 232.5 | -0.5 |
| centre | 0.427945 | 0.19511 | 208.5 | 209.0 | -0.5 |
| centre | 0.427945 | 0.30744 | 183.0 | 183.5 | -0.5 |
| centre | 0.427945 | 0.443995 | 158.1 | 159.0 | -0.9 |
| centre | 0.427945 | 0.633645 | 130.8 | 131.0 | -0.2 |
| centre | 0.427945 | 0.876415 | 101.5 | 102.0 | -0.5 |
| centre | 0.427945 | 1.12735 | 76.1 | 77.0 | -0.9 |
| centre | 0.427945 | 1.2579 | 64.1 | 65.5 | -1.4 |
| centre | 0.427945 | 1.5088 | 44.9 | 45.0 | -0.1 |
| centre | 0.427945 | 2.131 | 3.0 | 3.0 | -0.0 |
| centre | 0.633645 | 0.0506935 | 312.2 | 313.0 | -0.8 |
| centre | 0.633645 | 0.1148785 | 287.0 | 287.5 | -0.5 |
| centre | 0.633645 | 0.19511 | 263.6 | 264.0 | -0.4 |
| centre | 0.633645 | 0.30744 | 238.4 | 239.0 | -0.6 |
| centre | 0.633645 | 0.443995 | 213.8 | 214.5 | -0.8 |
| centre | 0.633645 | 0.633645 | 186.5 | 187.0 | -0.5 |
| centre | 0.633645 | 0.876415 | 157.2 | 158.0 | -0.8 |
| centre | 0.633645 | 1.12735 | 131.9 | 133.0 | -1.1 |
| centre | 0.633645 | 1.2579 | 119.9 | 121.0 | -1.1 |
| centre | 0.633645 | 1.5088 | 100.5 | 101.0 | -0.5 |
| centre | 0.633645 | 2.131 | 58.2 | 58.0 | +0.2 |
| centre | 0.876415 | 0.0506935 | 366.2 | 366.5 | -0.2 |
| centre | 0.876415 | 0.1148785 | 341.0 | 341.0 | +0.0 |
| centre | 0.876415 | 0.19511 | 317.8 | 318.0 | -0.2 |
| centre | 0.876415 | 0.30744 | 292.9 | 293.0 | -0.1 |
| centre | 0.876415 | 0.443995 | 268.6 | 269.0 | -0.4 |
| centre | 0.876415 | 0.633645 | 241.6 | 242.0 | -0.4 |
| centre | 0.876415 | 0.876415 | 212.6 | 213.0 | -0.4 |
| centre | 0.876415 | 1.12735 | 187.4 | 188.0 | -0.6 |
| centre | 0.876415 | 1.2579 | 175.2 | 176.5 | -1.2 |
| centre | 0.876415 | 1.5088 | 155.9 | 156.0 | -0.1 |
| centre | 0.876415 | 2.131 | 113.6 | 113.0 | +0.6 |
| centre | 1.13245 | 0.0506935 | 414.9 | 415.0 | -0.1 |
| centre | 1.13245 | 0.1148785 | 389.5 | 389.5 | +0.0 |
| centre | 1.13245 | 0.19511 | 366.2 | 366.0 | +0.2 |
| centre | 1.13245 | 0.30744 | 341.6 | 342.0 | -0.4 |
| centre | 1.13245 | 0.443995 | 317.8 | 318.0 | -0.2 |
| centre | 1.13245 | 0.633645 | 291.1 | 291.0 | +0.1 |
| centre | 1.13245 | 0.876415 | 262.5 | 262.5 | +0.0 |
| centre | 1.13245 | 1.12735 | 237.4 | 238.0 | -0.6 |
| centre | 1.13245 | 1.2579 | 225.4 | 226.0 | -0.6 |
| centre | 1.13245 | 1.5088 | 206.1 | 206.0 | +0.1 |
| centre | 1.13245 | 2.131 | 163.9 | 163.0 | +0.9 |
| centre | 1.38335 | 0.0506935 | 457.4 | 457.5 | -0.1 |
| centre | 1.38335 | 0.1148785 | 431.6 | 431.0 | +0.6 |
| centre | 1.38335 | 0.19511 | 408.2 | 408.0 | +0.2 |
| centre | 1.38335 | 0.30744 | 383.8 | 383.5 | +0.2 |
| centre | 1.38335 | 0.443995 | 360.1 | 360.0 | +0.1 |
| centre | 1.38335 | 0.633645 | 333.8 | 333.5 | +0.2 |
| centre | 1.38335 | 0.876415 | 305.4 | 305.5 | -0.1 |
| centre | 1.38335 | 1.12735 | 280.6 | 281.0 | -0.4 |
| centre | 1.38335 | 1.2579 | 268.9 | 269.5 | -0.6 |
| centre | 1.38335 | 1.5088 | 249.6 | 249.0 | +0.6 |
| centre | 1.38335 | 2.131 | 207.5 | 206.5 | +1.0 |
| centre | 1.7546 | 0.0506935 | 512.1 | 513.0 | -0.9 |
| centre | 1.7546 | 0.1148785 | 485.8 | 486.0 | -0.2 |
| centre | 1.7546 | 0.19511 | 461.9 | 462.0 | -0.1 |
| centre | 1.7546 | 0.30744 | 437.2 | 438.0 | -0.8 |
| centre | 1.7546 | 0.443995 | 414.0 | 415.0 | -1.0 |
| centre | 1.7546 | 0.633645 | 388.1 | 389.0 | -0.9 |
| centre | 1.7546 | 0.876415 | 360.2 | 361.5 | -1.2 |
| centre | 1.7546 | 1.12735 | 336.0 | 337.0 | -1.0 |
| centre | 1.7546 | 1.2579 | 324.2 | 326.0 | -1.8 |
| centre | 1.7546 | 1.5088 | 305.2 | 306.0 | -0.8 |
| centre | 1.7546 | 2.131 | 263.6 | 264.0 | -0.4 |
| centre | 2.25645 | 0.0506935 | 578.5 | 579.0 | -0.5 |
| centre | 2.25645 | 0.1148785 | 551.4 | 551.0 | +0.4 |
| centre | 2.25645 | 0.19511 | 526.8 | 526.5 | +0.2 |
| centre | 2.25645 | 0.30744 | 501.8 | 502.0 | -0.2 |
| centre | 2.25645 | 0.443995 | 478.8 | 479.0 | -0.2 |
| centre | 2.25645 | 0.633645 | 453.5 | 453.5 | +0.0 |
| centre | 2.25645 | 0.876415 | 426.4 | 427.0 | -0.6 |
| centre | 2.25645 | 1.12735 | 402.6 | 403.0 | -0.4 |
| centre | 2.25645 | 1.2579 | 391.0 | 392.0 | -1.0 |
| centre | 2.25645 | 1.5088 | 372.4 | 372.5 | -0.1 |
| centre | 2.25645 | 2.131 | 331.4 | 331.0 | +0.4 |
| midpoint of constrained_pin_transition | 0.098835 | 0.0186 | 153.2 | 154.0 | -0.8 |
| midpoint of constrained_pin_transition | 0.098835 | 0.082787 | 124.0 | 124.5 | -0.5 |
| midpoint of constrained_pin_transition | 0.098835 | 0.14697 | 101.2 | 101.5 | -0.2 |
| midpoint of constrained_pin_transition | 0.098835 | 0.24325 | 76.0 | 76.5 | -0.5 |
| midpoint of constrained_pin_transition | 0.098835 | 0.37163 | 50.5 | 51.0 | -0.5 |
| midpoint of constrained_pin_transition | 0.098835 | 0.51636 | 26.8 | 27.5 | -0.8 |
| midpoint of constrained_pin_transition | 0.098835 | 0.75093 | -3.5 | -3.0 | -0.5 |
| midpoint of constrained_pin_transition | 0.098835 | 1.0019 | -30.0 | -29.0 | -1.0 |
| midpoint of constrained_pin_transition | 0.098835 | 1.2528 | -52.5 | -51.5 | -1.0 |
| midpoint of constrained_pin_transition | 0.098835 | 1.263 | -53.5 | -52.5 | -1.0 |
| midpoint of constrained_pin_transition | 0.098835 | 1.7546 | -90.2 | -89.0 | -1.2 |
| midpoint of constrained_pin_transition | 0.098835 | 2.5074 | -135.0 | -133.5 | -1.5 |
| midpoint of constrained_pin_transition | 0.2593 | 0.0186 | 216.2 | 217.5 | -1.2 |
| midpoint of constrained_pin_transition | 0.2593 | 0.082787 | 187.2 | 188.5 | -1.2 |
| midpoint of constrained_pin_transition | 0.2593 | 0.14697 | 164.8 | 166.0 | -1.2 |
| midpoint of constrained_pin_transition | 0.2593 | 0.24325 | 139.8 | 141.0 | -1.2 |
| midpoint of constrained_pin_transition | 0.2593 | 0.37163 | 114.0 | 115.0 | -1.0 |
| midpoint of constrained_pin_transition | 0.2593 | 0.51636 | 90.0 | 91.0 | -1.0 |
| midpoint of constrained_pin_transition | 0.2593 | 0.75093 | 59.2 | 60.0 | -0.8 |
| midpoint of constrained_pin_transition | 0.2593 | 1.0019 | 32.0 | 33.0 | -1.0 |
| midpoint of constrained_pin_transition | 0.2593 | 1.2528 | 9.2 | 10.0 | -0.8 |
| midpoint of constrained_pin_transition | 0.2593 | 1.263 | 8.2 | 9.5 | -1.3 |
| midpoint of constrained_pin_transition | 0.2593 | 1.7546 | -29.0 | -28.0 | -1.0 |
| midpoint of constrained_pin_transition | 0.2593 | 2.5074 | -74.3 | -73.5 | -0.8 |
| midpoint of constrained_pin_transition | 0.42795 | 0.0186 | 271.8 | 273.0 | -1.2 |
| midpoint of constrained_pin_transition | 0.42795 | 0.082787 | 243.0 | 244.5 | -1.5 |
| midpoint of constrained_pin_transition | 0.42795 | 0.14697 | 221.0 | 222.5 | -1.5 |
| midpoint of constrained_pin_transition | 0.42795 | 0.24325 | 196.0 | 197.5 | -1.5 |
| midpoint of constrained_pin_transition | 0.42795 | 0.37163 | 170.0 | 171.5 | -1.5 |
| midpoint of constrained_pin_transition | 0.42795 | 0.51636 | 146.3 | 147.5 | -1.2 |
| midpoint of constrained_pin_transition | 0.42795 | 0.75093 | 115.3 | 116.5 | -1.2 |
| midpoint of constrained_pin_transition | 0.42795 | 1.0019 | 87.8 | 89.0 | -1.2 |
| midpoint of constrained_pin_transition | 0.42795 | 1.2528 | 64.5 | 66.0 | -1.5 |
| midpoint of constrained_pin_transition | 0.42795 | 1.263 | 63.8 | 65.0 | -1.2 |
| midpoint of constrained_pin_transition | 0.42795 | 1.7546 | 26.0 | 27.5 | -1.5 |
| midpoint of constrained_pin_transition | 0.42795 | 2.5074 | -20.0 | -18.5 | -1.5 |
| midpoint of constrained_pin_transition | 0.63365 | 0.0186 | 326.5 | 328.0 | -1.5 |
| midpoint of constrained_pin_transition | 0.63365 | 0.082787 | 298.0 | 299.5 | -1.5 |
| midpoint of constrained_pin_transition | 0.63365 | 0.14697 | 276.0 | 277.5 | -1.5 |
| midpoint of constrained_pin_transition | 0.63365 | 0.24325 | 251.3 | 252.5 | -1.2 |
| midpoint of constrained_pin_transition | 0.63365 | 0.37163 | 225.5 | 227.0 | -1.5 |
| midpoint of constrained_pin_transition | 0.63365 | 0.51636 | 202.0 | 203.5 | -1.5 |
| midpoint of constrained_pin_transition | 0.63365 | 0.75093 | 171.0 | 172.5 | -1.5 |
| midpoint of constrained_pin_transition | 0.63365 | 1.0019 | 143.5 | 145.0 | -1.5 |
| midpoint of constrained_pin_transition | 0.63365 | 1.2528 | 120.3 | 121.5 | -1.2 |
| midpoint of constrained_pin_transition | 0.63365 | 1.263 | 119.5 | 121.0 | -1.5 |
| midpoint of constrained_pin_transition | 0.63365 | 1.7546 | 81.5 | 83.0 | -1.5 |
| midpoint of constrained_pin_transition | 0.63365 | 2.5074 | 35.0 | 36.5 | -1.5 |
| midpoint of constrained_pin_transition | 0.87641 | 0.0186 | 380.5 | 381.5 | -1.0 |
| midpoint of constrained_pin_transition | 0.87641 | 0.082787 | 352.0 | 353.0 | -1.0 |
| midpoint of constrained_pin_transition | 0.87641 | 0.14697 | 330.0 | 331.0 | -1.0 |
| midpoint of constrained_pin_transition | 0.87641 | 0.24325 | 305.5 | 306.5 | -1.0 |
| midpoint of constrained_pin_transition | 0.87641 | 0.37163 | 280.2 | 281.5 | -1.3 |
| midpoint of constrained_pin_transition | 0.87641 | 0.51636 | 257.0 | 258.0 | -1.0 |
| midpoint of constrained_pin_transition | 0.87641 | 0.75093 | 226.2 | 227.0 | -0.8 |
| midpoint of constrained_pin_transition | 0.87641 | 1.0019 | 199.0 | 200.0 | -1.0 |
| midpoint of constrained_pin_transition | 0.87641 | 1.2528 | 175.7 | 177.0 | -1.3 |
| midpoint of constrained_pin_transition | 0.87641 | 1.263 | 174.7 | 176.0 | -1.3 |
| midpoint of constrained_pin_transition | 0.87641 | 1.7546 | 137.0 | 138.0 | -1.0 |
| midpoint of constrained_pin_transition | 0.87641 | 2.5074 | 90.2 | 91.0 | -0.8 |
| midpoint of constrained_pin_transition | 1.1324 | 0.0186 | 429.2 | 430.0 | -0.8 |
| midpoint of constrained_pin_transition | 1.1324 | 0.082787 | 400.5 | 401.5 | -1.0 |
| midpoint of constrained_pin_transition | 1.1324 | 0.14697 | 378.5 | 379.0 | -0.5 |
| midpoint of constrained_pin_transition | 1.1324 | 0.24325 | 354.0 | 355.0 | -1.0 |
| midpoint of constrained_pin_transition | 1.1324 | 0.37163 | 329.2 | 330.0 | -0.8 |
| midpoint of constrained_pin_transition | 1.1324 | 0.51636 | 306.2 | 307.0 | -0.8 |
| midpoint of constrained_pin_transition | 1.1324 | 0.75093 | 276.0 | 276.5 | -0.5 |
| midpoint of constrained_pin_transition | 1.1324 | 1.0019 | 249.0 | 249.5 | -0.5 |
| midpoint of constrained_pin_transition | 1.1324 | 1.2528 | 225.7 | 226.5 | -0.8 |
| midpoint of constrained_pin_transition | 1.1324 | 1.263 | 225.0 | 226.0 | -1.0 |
| midpoint of constrained_pin_transition | 1.1324 | 1.7546 | 187.2 | 188.0 | -0.8 |
| midpoint of constrained_pin_transition | 1.1324 | 2.5074 | 140.5 | 141.0 | -0.5 |
| midpoint of constrained_pin_transition | 1.3834 | 0.0186 | 472.0 | 472.5 | -0.5 |
| midpoint of constrained_pin_transition | 1.3834 | 0.082787 | 442.8 | 443.5 | -0.7 |
| midpoint of constrained_pin_transition | 1.3834 | 0.14697 | 420.5 | 421.0 | -0.5 |
| midpoint of constrained_pin_transition | 1.3834 | 0.24325 | 396.0 | 396.5 | -0.5 |
| midpoint of constrained_pin_transition | 1.3834 | 0.37163 | 371.5 | 372.0 | -0.5 |
| midpoint of constrained_pin_transition | 1.3834 | 0.51636 | 348.8 | 349.5 | -0.7 |
| midpoint of constrained_pin_transition | 1.3834 | 0.75093 | 318.8 | 319.5 | -0.7 |
| midpoint of constrained_pin_transition | 1.3834 | 1.0019 | 292.0 | 292.5 | -0.5 |
| midpoint of constrained_pin_transition | 1.3834 | 1.2528 | 269.3 | 270.0 | -0.7 |
| midpoint of constrained_pin_transition | 1.3834 | 1.263 | 268.5 | 269.0 | -0.5 |
| midpoint of constrained_pin_transition | 1.3834 | 1.7546 | 230.8 | 231.5 | -0.7 |
| midpoint of constrained_pin_transition | 1.3834 | 2.5074 | 184.3 | 185.0 | -0.7 |
| midpoint of constrained_pin_transition | 1.7546 | 0.0186 | 527.0 | 528.5 | -1.5 |
| midpoint of constrained_pin_transition | 1.7546 | 0.082787 | 497.2 | 498.5 | -1.2 |
| midpoint of constrained_pin_transition | 1.7546 | 0.14697 | 474.2 | 475.5 | -1.2 |
| midpoint of constrained_pin_transition | 1.7546 | 0.24325 | 449.5 | 451.0 | -1.5 |
| midpoint of constrained_pin_transition | 1.7546 | 0.37163 | 425.0 | 426.5 | -1.5 |
| midpoint of constrained_pin_transition | 1.7546 | 0.51636 | 403.0 | 404.5 | -1.5 |
| midpoint of constrained_pin_transition | 1.7546 | 0.75093 | 373.2 | 375.0 | -1.8 |
| midpoint of constrained_pin_transition | 1.7546 | 1.0019 | 347.2 | 349.0 | -1.8 |
| midpoint of constrained_pin_transition | 1.7546 | 1.2528 | 324.8 | 326.0 | -1.2 |
| midpoint of constrained_pin_transition | 1.7546 | 1.263 | 323.8 | 325.5 | -1.8 |
| midpoint of constrained_pin_transition | 1.7546 | 1.7546 | 286.8 | 288.0 | -1.2 |
| midpoint of constrained_pin_transition | 1.7546 | 2.5074 | 240.5 | 242.0 | -1.5 |
| midpoint of constrained_pin_transition | 2.2565 | 0.0186 | 593.8 | 594.5 | -0.7 |
| midpoint of constrained_pin_transition | 2.2565 | 0.082787 | 563.3 | 564.0 | -0.7 |
| midpoint of constrained_pin_transition | 2.2565 | 0.14697 | 539.5 | 540.5 | -1.0 |
| midpoint of constrained_pin_transition | 2.2565 | 0.24325 | 514.0 | 515.0 | -1.0 |
| midpoint of constrained_pin_transition | 2.2565 | 0.37163 | 489.5 | 490.5 | -1.0 |
| midpoint of constrained_pin_transition | 2.2565 | 0.51636 | 468.0 | 469.0 | -1.0 |
| midpoint of constrained_pin_transition | 2.2565 | 0.75093 | 439.0 | 440.0 | -1.0 |
| midpoint of constrained_pin_transition | 2.2565 | 1.0019 | 413.8 | 414.5 | -0.7 |
| midpoint of constrained_pin_transition | 2.2565 | 1.2528 | 391.5 | 392.5 | -1.0 |
| midpoint of constrained_pin_transition | 2.2565 | 1.263 | 390.5 | 391.5 | -1.0 |
| midpoint of constrained_pin_transition | 2.2565 | 1.7546 | 354.3 | 355.0 | -0.7 |
| midpoint of constrained_pin_transition | 2.2565 | 2.5074 | 308.5 | 309.5 | -1.0 |
| midpoint of related_pin_transition | 0.0186 | 0.050694 | 104.7 | 104.5 | +0.2 |
| midpoint of related_pin_transition | 0.17907 | 0.050694 | 172.5 | 172.0 | +0.5 |
| midpoint of related_pin_transition | 0.33953 | 0.050694 | 231.0 | 231.0 | -0.0 |
| midpoint of related_pin_transition | 0.51636 | 0.050694 | 283.7 | 283.5 | +0.2 |
| midpoint of related_pin_transition | 0.75093 | 0.050694 | 340.7 | 340.0 | +0.7 |
| midpoint of related_pin_transition | 1.0019 | 0.050694 | 391.7 | 391.5 | +0.2 |
| midpoint of related_pin_transition | 1.263 | 0.050694 | 438.0 | 437.5 | +0.5 |
| midpoint of related_pin_transition | 1.5037 | 0.050694 | 476.7 | 476.0 | +0.7 |
| midpoint of related_pin_transition | 2.0055 | 0.050694 | 547.5 | 547.0 | +0.5 |
| midpoint of related_pin_transition | 2.5074 | 0.050694 | 609.5 | 609.0 | +0.5 |
| midpoint of related_pin_transition | 0.0186 | 0.11488 | 78.7 | 77.5 | +1.2 |
| midpoint of related_pin_transition | 0.17907 | 0.11488 | 146.5 | 145.5 | +1.0 |
| midpoint of related_pin_transition | 0.33953 | 0.11488 | 205.5 | 204.5 | +1.0 |
| midpoint of related_pin_transition | 0.51636 | 0.11488 | 258.5 | 257.5 | +1.0 |
| midpoint of related_pin_transition | 0.75093 | 0.11488 | 315.5 | 314.5 | +1.0 |
| midpoint of related_pin_transition | 1.0019 | 0.11488 | 366.5 | 365.5 | +1.0 |
| midpoint of related_pin_transition | 1.263 | 0.11488 | 412.5 | 411.5 | +1.0 |
| midpoint of related_pin_transition | 1.5037 | 0.11488 | 450.7 | 449.5 | +1.2 |
| midpoint of related_pin_transition | 2.0055 | 0.11488 | 520.7 | 519.5 | +1.2 |
| midpoint of related_pin_transition | 2.5074 | 0.11488 | 582.0 | 581.0 | +1.0 |
| midpoint of related_pin_transition | 0.0186 | 0.19511 | 54.8 | 54.0 | +0.8 |
| midpoint of related_pin_transition | 0.17907 | 0.19511 | 122.5 | 122.0 | +0.5 |
| midpoint of related_pin_transition | 0.33953 | 0.19511 | 182.0 | 181.0 | +1.0 |
| midpoint of related_pin_transition | 0.51636 | 0.19511 | 235.0 | 234.0 | +1.0 |
| midpoint of related_pin_transition | 0.75093 | 0.19511 | 292.2 | 291.5 | +0.8 |
| midpoint of related_pin_transition | 1.0019 | 0.19511 | 343.2 | 342.5 | +0.8 |
| midpoint of related_pin_transition | 1.263 | 0.19511 | 389.2 | 388.5 | +0.8 |
| midpoint of related_pin_transition | 1.5037 | 0.19511 | 427.2 | 426.0 | +1.2 |
| midpoint of related_pin_transition | 2.0055 | 0.19511 | 496.5 | 495.5 | +1.0 |
| midpoint of related_pin_transition | 2.5074 | 0.19511 | 557.0 | 556.0 | +1.0 |
| midpoint of related_pin_transition | 0.0186 | 0.30744 | 29.2 | 28.5 | +0.8 |
| midpoint of related_pin_transition | 0.17907 | 0.30744 | 97.2 | 96.5 | +0.8 |
| midpoint of related_pin_transition | 0.33953 | 0.30744 | 156.5 | 155.5 | +1.0 |
| midpoint of related_pin_transition | 0.51636 | 0.30744 | 209.5 | 209.0 | +0.5 |
| midpoint of related_pin_transition | 0.75093 | 0.30744 | 267.2 | 266.5 | +0.8 |
| midpoint of related_pin_transition | 1.0019 | 0.30744 | 318.5 | 318.0 | +0.5 |
| midpoint of related_pin_transition | 1.263 | 0.30744 | 364.8 | 364.0 | +0.8 |
| midpoint of related_pin_transition | 1.5037 | 0.30744 | 402.8 | 402.0 | +0.8 |
| midpoint of related_pin_transition | 2.0055 | 0.30744 | 471.8 | 471.0 | +0.8 |
| midpoint of related_pin_transition | 2.5074 | 0.30744 | 531.8 | 531.0 | +0.8 |
| midpoint of related_pin_transition | 0.0186 | 0.444 | 4.7 | 4.0 | +0.7 |
| midpoint of related_pin_transition | 0.17907 | 0.444 | 72.5 | 72.0 | +0.5 |
| midpoint of related_pin_transition | 0.33953 | 0.444 | 131.5 | 131.0 | +0.5 |
| midpoint of related_pin_transition | 0.51636 | 0.444 | 184.7 | 184.5 | +0.2 |
| midpoint of related_pin_transition | 0.75093 | 0.444 | 242.7 | 242.0 | +0.7 |
| midpoint of related_pin_transition | 1.0019 | 0.444 | 294.5 | 294.0 | +0.5 |
| midpoint of related_pin_transition | 1.263 | 0.444 | 341.0 | 340.5 | +0.5 |
| midpoint of related_pin_transition | 1.5037 | 0.444 | 379.2 | 378.5 | +0.7 |
| midpoint of related_pin_transition | 2.0055 | 0.444 | 448.7 | 448.0 | +0.7 |
| midpoint of related_pin_transition | 2.5074 | 0.444 | 508.7 | 508.0 | +0.7 |
| midpoint of related_pin_transition | 0.0186 | 0.63365 | -22.0 | -22.5 | +0.5 |
| midpoint of related_pin_transition | 0.17907 | 0.63365 | 45.2 | 44.5 | +0.7 |
| midpoint of related_pin_transition | 0.33953 | 0.63365 | 104.0 | 103.0 | +1.0 |
| midpoint of related_pin_transition | 0.51636 | 0.63365 | 157.5 | 156.5 | +1.0 |
| midpoint of related_pin_transition | 0.75093 | 0.63365 | 215.5 | 214.5 | +1.0 |
| midpoint of related_pin_transition | 1.0019 | 0.63365 | 267.7 | 267.0 | +0.7 |
| midpoint of related_pin_transition | 1.263 | 0.63365 | 314.5 | 314.0 | +0.5 |
| midpoint of related_pin_transition | 1.5037 | 0.63365 | 353.0 | 352.5 | +0.5 |
| midpoint of related_pin_transition | 2.0055 | 0.63365 | 423.2 | 422.5 | +0.7 |
| midpoint of related_pin_transition | 2.5074 | 0.63365 | 483.7 | 483.0 | +0.7 |
| midpoint of related_pin_transition | 0.0186 | 0.87641 | -50.0 | -50.5 | +0.5 |
| midpoint of related_pin_transition | 0.17907 | 0.87641 | 16.5 | 16.0 | +0.5 |
| midpoint of related_pin_transition | 0.33953 | 0.87641 | 74.8 | 74.0 | +0.8 |
| midpoint of related_pin_transition | 0.51636 | 0.87641 | 128.3 | 127.5 | +0.8 |
| midpoint of related_pin_transition | 0.75093 | 0.87641 | 186.3 | 186.0 | +0.3 |
| midpoint of related_pin_transition | 1.0019 | 0.87641 | 239.0 | 238.0 | +1.0 |
| midpoint of related_pin_transition | 1.263 | 0.87641 | 286.0 | 285.5 | +0.5 |
| midpoint of related_pin_transition | 1.5037 | 0.87641 | 324.8 | 324.5 | +0.3 |
| midpoint of related_pin_transition | 2.0055 | 0.87641 | 395.8 | 395.5 | +0.3 |
| midpoint of related_pin_transition | 2.5074 | 0.87641 | 457.0 | 456.5 | +0.5 |
| midpoint of related_pin_transition | 0.0186 | 1.1273 | -74.2 | -74.5 | +0.3 |
| midpoint of related_pin_transition | 0.17907 | 1.1273 | -8.2 | -8.5 | +0.3 |
| midpoint of related_pin_transition | 0.33953 | 1.1273 | 49.5 | 49.0 | +0.5 |
| midpoint of related_pin_transition | 0.51636 | 1.1273 | 102.8 | 102.5 | +0.3 |
| midpoint of related_pin_transition | 0.75093 | 1.1273 | 161.0 | 160.5 | +0.5 |
| midpoint of related_pin_transition | 1.0019 | 1.1273 | 213.8 | 213.5 | +0.3 |
| midpoint of related_pin_transition | 1.263 | 1.1273 | 261.0 | 261.0 | +0.0 |
| midpoint of related_pin_transition | 1.5037 | 1.1273 | 300.3 | 300.0 | +0.3 |
| midpoint of related_pin_transition | 2.0055 | 1.1273 | 371.8 | 371.5 | +0.3 |
| midpoint of related_pin_transition | 2.5074 | 1.1273 | 433.5 | 433.0 | +0.5 |
| midpoint of related_pin_transition | 0.0186 | 1.2579 | -86.0 | -86.0 | +0.0 |
| midpoint of related_pin_transition | 0.17907 | 1.2579 | -20.0 | -20.0 | -0.0 |
| midpoint of related_pin_transition | 0.33953 | 1.2579 | 37.5 | 37.5 | -0.0 |
| midpoint of related_pin_transition | 0.51636 | 1.2579 | 90.8 | 90.5 | +0.2 |
| midpoint of related_pin_transition | 0.75093 | 1.2579 | 149.0 | 149.0 | +0.0 |
| midpoint of related_pin_transition | 1.0019 | 1.2579 | 201.5 | 201.5 | +0.0 |
| midpoint of related_pin_transition | 1.263 | 1.2579 | 249.3 | 249.5 | -0.2 |
| midpoint of related_pin_transition | 1.5037 | 1.2579 | 288.5 | 288.5 | +0.0 |
| midpoint of related_pin_transition | 2.0055 | 1.2579 | 360.0 | 360.0 | +0.0 |
| midpoint of related_pin_transition | 2.5074 | 1.2579 | 422.0 | 422.0 | +0.0 |
| midpoint of related_pin_transition | 0.0186 | 1.5088 | -104.8 | -105.5 | +0.8 |
| midpoint of related_pin_transition | 0.17907 | 1.5088 | -39.0 | -40.0 | +1.0 |
| midpoint of related_pin_transition | 0.33953 | 1.5088 | 18.2 | 17.5 | +0.8 |
| midpoint of related_pin_transition | 0.51636 | 1.5088 | 71.5 | 70.5 | +1.0 |
| midpoint of related_pin_transition | 0.75093 | 1.5088 | 129.5 | 128.5 | +1.0 |
| midpoint of related_pin_transition | 1.0019 | 1.5088 | 182.2 | 181.5 | +0.8 |
| midpoint of related_pin_transition | 1.263 | 1.5088 | 230.0 | 229.0 | +1.0 |
| midpoint of related_pin_transition | 1.5037 | 1.5088 | 269.2 | 268.5 | +0.8 |
| midpoint of related_pin_transition | 2.0055 | 1.5088 | 341.2 | 340.5 | +0.8 |
| midpoint of related_pin_transition | 2.5074 | 1.5088 | 403.5 | 402.5 | +1.0 |
| midpoint of related_pin_transition | 0.0186 | 2.131 | -145.2 | -146.5 | +1.3 |
| midpoint of related_pin_transition | 0.17907 | 2.131 | -80.0 | -81.0 | +1.0 |
| midpoint of related_pin_transition | 0.33953 | 2.131 | -23.2 | -24.5 | +1.3 |
| midpoint of related_pin_transition | 0.51636 | 2.131 | 29.3 | 28.0 | +1.3 |
| midpoint of related_pin_transition | 0.75093 | 2.131 | 87.2 | 86.0 | +1.2 |
| midpoint of related_pin_transition | 1.0019 | 2.131 | 140.0 | 138.5 | +1.5 |
| midpoint of related_pin_transition | 1.263 | 2.131 | 187.8 | 186.5 | +1.2 |
| midpoint of related_pin_transition | 1.5037 | 2.131 | 227.2 | 226.0 | +1.2 |
| midpoint of related_pin_transition | 2.0055 | 2.131 | 300.0 | 298.5 | +1.5 |
| midpoint of related_pin_transition | 2.5074 | 2.131 | 362.8 | 361.5 | +1.2 |

Worst cell centre -1.8 ps at constrained_pin_transition 1.7546, related_pin_transition 1.2579.
Worst midpoint of constrained_pin_transition -1.8 ps at constrained_pin_transition 1.7546, related_pin_transition 0.75093.
Worst midpoint of related_pin_transition +1.5 ps at constrained_pin_transition 1.0019, related_pin_transition 2.131.

## DF-QR: hold_rising fall_constraint

### Round 1, 11 x 13

constrained_pin_transition: 0.0186, 0.14697, 0.24325, 0.37163, 0.51636, 0.75093, 1.0019, 1.263, 1.5037, 2.0055, 2.5074

related_pin_transition: 0.0186, 0.082787, 0.14697, 0.17907, 0.21116, 0.27535, 0.40372, 0.51636, 0.75093, 1.0019, 1.263, 1.7546, 2.5074

Worst cell centre +1.6 ps at constrained_pin_transition 1.7546, related_pin_transition 0.1148785.
Worst midpoint of constrained_pin_transition +1.5 ps at constrained_pin_transition 1.7546, related_pin_transition 1.0019.
Worst midpoint of related_pin_transition -1.5 ps at constrained_pin_transition 2.5074, related_pin_transition 0.050694.

0 of 120 centres and 0 of 262 midpoints on grid lines lie more than 2 ps from interpolation.

### Final grid, 11 x 13

| point | constrained_pin_transition | related_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|---|
| centre | 0.082785 | 0.0506935 | -36.4 | -36.5 | +0.1 |
| centre | 0.082785 | 0.1148785 | -16.5 | -16.5 | +0.0 |
| centre | 0.082785 | 0.16302 | -4.2 | -4.5 | +0.2 |
| centre | 0.082785 | 0.195115 | 2.6 | 2.0 | +0.6 |
| centre | 0.082785 | 0.243255 | 11.9 | 11.5 | +0.4 |
| centre | 0.082785 | 0.339535 | 27.5 | 27.5 | +0.0 |
| centre | 0.082785 | 0.46004 | 44.2 | 43.5 | +0.8 |
| centre | 0.082785 | 0.633645 | 63.5 | 63.5 | +0.0 |
| centre | 0.082785 | 0.876415 | 86.4 | 86.0 | +0.4 |
| centre | 0.082785 | 1.13245 | 106.6 | 106.0 | +0.6 |
| centre | 0.082785 | 1.5088 | 131.8 | 131.5 | +0.2 |
| centre | 0.082785 | 2.131 | 167.0 | 167.0 | +0.0 |
| centre | 0.19511 | 0.0506935 | -78.1 | -78.5 | +0.4 |
| centre | 0.19511 | 0.1148785 | -58.8 | -59.0 | +0.2 |
| centre | 0.19511 | 0.16302 | -46.8 | -47.5 | +0.8 |
| centre | 0.19511 | 0.195115 | -40.0 | -40.5 | +0.5 |
| centre | 0.19511 | 0.243255 | -30.9 | -31.5 | +0.6 |
| centre | 0.19511 | 0.339535 | -15.4 | -15.5 | +0.1 |
| centre | 0.19511 | 0.46004 | 1.2 | 0.5 | +0.7 |
| centre | 0.19511 | 0.633645 | 20.5 | 20.5 | -0.0 |
| centre | 0.19511 | 0.876415 | 43.5 | 43.0 | +0.5 |
| centre | 0.19511 | 1.13245 | 63.8 | 63.5 | +0.2 |
| centre | 0.19511 | 1.5088 | 89.0 | 89.0 | +0.0 |
| centre | 0.19511 | 2.131 | 124.6 | 125.0 | -0.4 |
| centre | 0.30744 | 0.0506935 | -108.9 | -109.5 | +0.6 |
| centre | 0.30744 | 0.1148785 | -91.2 | -91.5 | +0.2 |
| centre | 0.30744 | 0.16302 | -79.9 | -80.5 | +0.6 |
| centre | 0.30744 | 0.195115 | -73.4 | -74.0 | +0.6 |
| centre | 0.30744 | 0.243255 | -64.6 | -65.5 | +0.9 |
| centre | 0.30744 | 0.339535 | -49.6 | -50.0 | +0.4 |
| centre | 0.30744 | 0.46004 | -33.4 | -34.0 | +0.6 |
| centre | 0.30744 | 0.633645 | -14.5 | -14.5 | +0.0 |
| centre | 0.30744 | 0.876415 | 8.2 | 7.5 | +0.8 |
| centre | 0.30744 | 1.13245 | 28.5 | 28.0 | +0.5 |
| centre | 0.30744 | 1.5088 | 53.6 | 53.5 | +0.1 |
| centre | 0.30744 | 2.131 | 89.3 | 89.5 | -0.2 |
| centre | 0.443995 | 0.0506935 | -137.6 | -138.5 | +0.9 |
| centre | 0.443995 | 0.1148785 | -122.5 | -123.0 | +0.5 |
| centre | 0.443995 | 0.16302 | -112.1 | -113.0 | +0.9 |
| centre | 0.443995 | 0.195115 | -106.1 | -107.0 | +0.9 |
| centre | 0.443995 | 0.243255 | -98.0 | -98.5 | +0.5 |
| centre | 0.443995 | 0.339535 | -83.8 | -84.0 | +0.2 |
| centre | 0.443995 | 0.46004 | -68.1 | -68.5 | +0.4 |
| centre | 0.443995 | 0.633645 | -49.9 | -50.0 | +0.1 |
| centre | 0.443995 | 0.876415 | -27.6 | -28.0 | +0.4 |
| centre | 0.443995 | 1.13245 | -7.6 | -8.0 | +0.4 |
| centre | 0.443995 | 1.5088 | 17.2 | 17.0 | +0.2 |
| centre | 0.443995 | 2.131 | 52.6 | 53.0 | -0.4 |
| centre | 0.633645 | 0.0506935 | -167.6 | -169.0 | +1.4 |
| centre | 0.633645 | 0.1148785 | -156.1 | -157.0 | +0.9 |
| centre | 0.633645 | 0.16302 | -147.6 | -149.0 | +1.4 |
| centre | 0.633645 | 0.195115 | -142.4 | -143.5 | +1.1 |
| centre | 0.633645 | 0.243255 | -135.0 | -136.0 | +1.0 |
| centre | 0.633645 | 0.339535 | -121.9 | -122.5 | +0.6 |
| centre | 0.633645 | 0.46004 | -107.2 | -108.5 | +1.2 |
| centre | 0.633645 | 0.633645 | -89.9 | -90.5 | +0.6 |
| centre | 0.633645 | 0.876415 | -68.6 | -69.5 | +0.9 |
| centre | 0.633645 | 1.13245 | -49.2 | -50.0 | +0.8 |
| centre | 0.633645 | 1.5088 | -24.8 | -25.5 | +0.8 |
| centre | 0.633645 | 2.131 | 10.3 | 10.0 | +0.3 |
| centre | 0.876415 | 0.0506935 | -198.1 | -199.0 | +0.9 |
| centre | 0.876415 | 0.1148785 | -191.0 | -192.0 | +1.0 |
| centre | 0.876415 | 0.16302 | -184.9 | -185.5 | +0.6 |
| centre | 0.876415 | 0.195115 | -180.6 | -181.5 | +0.9 |
| centre | 0.876415 | 0.243255 | -174.2 | -175.0 | +0.8 |
| centre | 0.876415 | 0.339535 | -162.6 | -163.0 | +0.4 |
| centre | 0.876415 | 0.46004 | -149.5 | -150.0 | +0.5 |
| centre | 0.876415 | 0.633645 | -133.4 | -133.5 | +0.1 |
| centre | 0.876415 | 0.876415 | -113.4 | -114.0 | +0.6 |
| centre | 0.876415 | 1.13245 | -94.9 | -95.5 | +0.6 |
| centre | 0.876415 | 1.5088 | -71.1 | -71.5 | +0.4 |
| centre | 0.876415 | 2.131 | -36.7 | -37.0 | +0.3 |
| centre | 1.13245 | 0.0506935 | -224.1 | -224.0 | -0.1 |
| centre | 1.13245 | 0.1148785 | -220.8 | -221.5 | +0.8 |
| centre | 1.13245 | 0.16302 | -216.9 | -217.5 | +0.6 |
| centre | 1.13245 | 0.195115 | -213.8 | -214.5 | +0.8 |
| centre | 1.13245 | 0.243255 | -208.6 | -209.0 | +0.4 |
| centre | 1.13245 | 0.339535 | -198.6 | -199.0 | +0.4 |
| centre | 1.13245 | 0.46004 | -187.0 | -187.5 | +0.5 |
| centre | 1.13245 | 0.633645 | -172.2 | -172.5 | +0.2 |
| centre | 1.13245 | 0.876415 | -153.6 | -154.0 | +0.4 |
| centre | 1.13245 | 1.13245 | -136.1 | -136.5 | +0.4 |
| centre | 1.13245 | 1.5088 | -113.2 | -113.5 | +0.2 |
| centre | 1.13245 | 2.131 | -79.6 | -79.5 | -0.1 |
| centre | 1.38335 | 0.0506935 | -245.8 | -245.5 | -0.3 |
| centre | 1.38335 | 0.1148785 | -245.5 | -246.5 | +1.0 |
| centre | 1.38335 | 0.16302 | -243.8 | -244.5 | +0.7 |
| centre | 1.38335 | 0.195115 | -241.6 | -242.0 | +0.4 |
| centre | 1.38335 | 0.243255 | -237.6 | -238.0 | +0.4 |
| centre | 1.38335 | 0.339535 | -229.1 | -229.5 | +0.4 |
| centre | 1.38335 | 0.46004 | -218.9 | -219.0 | +0.1 |
| centre | 1.38335 | 0.633645 | -205.5 | -205.5 | +0.0 |
| centre | 1.38335 | 0.876415 | -188.3 | -188.5 | +0.2 |
| centre | 1.38335 | 1.13245 | -171.8 | -172.0 | +0.2 |
| centre | 1.38335 | 1.5088 | -149.8 | -149.5 | -0.2 |
| centre | 1.38335 | 2.131 | -117.0 | -117.0 | +0.0 |
| centre | 1.7546 | 0.0506935 | -272.1 | -272.0 | -0.1 |
| centre | 1.7546 | 0.1148785 | -275.9 | -277.5 | +1.6 |
| centre | 1.7546 | 0.16302 | -277.0 | -278.0 | +1.0 |
| centre | 1.7546 | 0.195115 | -276.1 | -277.5 | +1.4 |
| centre | 1.7546 | 0.243255 | -273.6 | -275.0 | +1.4 |
| centre | 1.7546 | 0.339535 | -267.2 | -268.5 | +1.2 |
| centre | 1.7546 | 0.46004 | -259.0 | -260.0 | +1.0 |
| centre | 1.7546 | 0.633645 | -247.5 | -248.5 | +1.0 |
| centre | 1.7546 | 0.876415 | -232.1 | -233.5 | +1.4 |
| centre | 1.7546 | 1.13245 | -217.1 | -218.5 | +1.4 |
| centre | 1.7546 | 1.5088 | -196.5 | -197.5 | +1.0 |
| centre | 1.7546 | 2.131 | -165.1 | -165.5 | +0.4 |
| centre | 2.25645 | 0.0506935 | -303.0 | -302.5 | -0.5 |
| centre | 2.25645 | 0.1148785 | -311.1 | -312.5 | +1.4 |
| centre | 2.25645 | 0.16302 | -315.8 | -316.5 | +0.8 |
| centre | 2.25645 | 0.195115 | -316.6 | -317.5 | +0.9 |
| centre | 2.25645 | 0.243255 | -316.1 | -317.0 | +0.9 |
| centre | 2.25645 | 0.339535 | -312.5 | -313.5 | +1.0 |
| centre | 2.25645 | 0.46004 | -306.8 | -307.5 | +0.8 |
| centre | 2.25645 | 0.633645 | -297.8 | -298.5 | +0.8 |
| centre | 2.25645 | 0.876415 | -285.0 | -286.0 | +1.0 |
| centre | 2.25645 | 1.13245 | -271.9 | -272.5 | +0.6 |
| centre | 2.25645 | 1.5088 | -253.0 | -253.5 | +0.5 |
| centre | 2.25645 | 2.131 | -223.2 | -223.5 | +0.3 |
| midpoint of constrained_pin_transition | 0.082785 | 0.0186 | -47.5 | -48.5 | +1.0 |
| midpoint of constrained_pin_transition | 0.082785 | 0.082787 | -25.2 | -26.0 | +0.8 |
| midpoint of constrained_pin_transition | 0.082785 | 0.14697 | -7.8 | -8.5 | +0.8 |
| midpoint of constrained_pin_transition | 0.082785 | 0.17907 | -0.8 | -1.0 | +0.2 |
| midpoint of constrained_pin_transition | 0.082785 | 0.21116 | 6.0 | 5.5 | +0.5 |
| midpoint of constrained_pin_transition | 0.082785 | 0.27535 | 17.8 | 17.0 | +0.8 |
| midpoint of constrained_pin_transition | 0.082785 | 0.40372 | 37.2 | 36.5 | +0.8 |
| midpoint of constrained_pin_transition | 0.082785 | 0.51636 | 51.2 | 50.5 | +0.8 |
| midpoint of constrained_pin_transition | 0.082785 | 0.75093 | 75.8 | 75.0 | +0.8 |
| midpoint of constrained_pin_transition | 0.082785 | 1.0019 | 97.0 | 96.5 | +0.5 |
| midpoint of constrained_pin_transition | 0.082785 | 1.263 | 116.2 | 115.5 | +0.8 |
| midpoint of constrained_pin_transition | 0.082785 | 1.7546 | 147.2 | 146.5 | +0.8 |
| midpoint of constrained_pin_transition | 0.082785 | 2.5074 | 186.8 | 186.0 | +0.8 |
| midpoint of constrained_pin_transition | 0.19511 | 0.0186 | -89.0 | -90.0 | +1.0 |
| midpoint of constrained_pin_transition | 0.19511 | 0.082787 | -67.2 | -68.5 | +1.2 |
| midpoint of constrained_pin_transition | 0.19511 | 0.14697 | -50.2 | -51.0 | +0.8 |
| midpoint of constrained_pin_transition | 0.19511 | 0.17907 | -43.2 | -44.0 | +0.8 |
| midpoint of constrained_pin_transition | 0.19511 | 0.21116 | -36.8 | -37.5 | +0.7 |
| midpoint of constrained_pin_transition | 0.19511 | 0.27535 | -25.0 | -26.0 | +1.0 |
| midpoint of constrained_pin_transition | 0.19511 | 0.40372 | -5.8 | -6.5 | +0.7 |
| midpoint of constrained_pin_transition | 0.19511 | 0.51636 | 8.2 | 7.5 | +0.7 |
| midpoint of constrained_pin_transition | 0.19511 | 0.75093 | 32.7 | 32.0 | +0.7 |
| midpoint of constrained_pin_transition | 0.19511 | 1.0019 | 54.2 | 53.5 | +0.8 |
| midpoint of constrained_pin_transition | 0.19511 | 1.263 | 73.2 | 73.0 | +0.2 |
| midpoint of constrained_pin_transition | 0.19511 | 1.7546 | 104.8 | 104.0 | +0.8 |
| midpoint of constrained_pin_transition | 0.19511 | 2.5074 | 144.5 | 144.0 | +0.5 |
| midpoint of constrained_pin_transition | 0.30744 | 0.0186 | -118.5 | -119.5 | +1.0 |
| midpoint of constrained_pin_transition | 0.30744 | 0.082787 | -99.2 | -100.0 | +0.8 |
| midpoint of constrained_pin_transition | 0.30744 | 0.14697 | -83.2 | -84.0 | +0.8 |
| midpoint of constrained_pin_transition | 0.30744 | 0.17907 | -76.5 | -77.5 | +1.0 |
| midpoint of constrained_pin_transition | 0.30744 | 0.21116 | -70.2 | -71.0 | +0.8 |
| midpoint of constrained_pin_transition | 0.30744 | 0.27535 | -59.0 | -60.0 | +1.0 |
| midpoint of constrained_pin_transition | 0.30744 | 0.40372 | -40.2 | -41.0 | +0.8 |
| midpoint of constrained_pin_transition | 0.30744 | 0.51636 | -26.5 | -27.5 | +1.0 |
| midpoint of constrained_pin_transition | 0.30744 | 0.75093 | -2.5 | -3.5 | +1.0 |
| midpoint of constrained_pin_transition | 0.30744 | 1.0019 | 19.0 | 18.0 | +1.0 |
| midpoint of constrained_pin_transition | 0.30744 | 1.263 | 38.0 | 37.0 | +1.0 |
| midpoint of constrained_pin_transition | 0.30744 | 1.7546 | 69.2 | 68.5 | +0.8 |
| midpoint of constrained_pin_transition | 0.30744 | 2.5074 | 109.2 | 108.5 | +0.8 |
| midpoint of constrained_pin_transition | 0.444 | 0.0186 | -145.5 | -146.5 | +1.0 |
| midpoint of constrained_pin_transition | 0.444 | 0.082787 | -129.8 | -130.5 | +0.7 |
| midpoint of constrained_pin_transition | 0.444 | 0.14697 | -115.3 | -116.0 | +0.7 |
| midpoint of constrained_pin_transition | 0.444 | 0.17907 | -109.0 | -110.0 | +1.0 |
| midpoint of constrained_pin_transition | 0.444 | 0.21116 | -103.3 | -104.0 | +0.7 |
| midpoint of constrained_pin_transition | 0.444 | 0.27535 | -92.8 | -93.5 | +0.7 |
| midpoint of constrained_pin_transition | 0.444 | 0.40372 | -74.8 | -75.5 | +0.7 |
| midpoint of constrained_pin_transition | 0.444 | 0.51636 | -61.5 | -62.0 | +0.5 |
| midpoint of constrained_pin_transition | 0.444 | 0.75093 | -38.3 | -39.0 | +0.7 |
| midpoint of constrained_pin_transition | 0.444 | 1.0019 | -17.0 | -18.0 | +1.0 |
| midpoint of constrained_pin_transition | 0.444 | 1.263 | 1.7 | 1.0 | +0.7 |
| midpoint of constrained_pin_transition | 0.444 | 1.7546 | 32.7 | 32.0 | +0.7 |
| midpoint of constrained_pin_transition | 0.444 | 2.5074 | 72.5 | 72.0 | +0.5 |
| midpoint of constrained_pin_transition | 0.63365 | 0.0186 | -173.3 | -174.5 | +1.2 |
| midpoint of constrained_pin_transition | 0.63365 | 0.082787 | -162.0 | -163.0 | +1.0 |
| midpoint of constrained_pin_transition | 0.63365 | 0.14697 | -150.3 | -151.5 | +1.2 |
| midpoint of constrained_pin_transition | 0.63365 | 0.17907 | -145.0 | -146.0 | +1.0 |
| midpoint of constrained_pin_transition | 0.63365 | 0.21116 | -139.8 | -141.0 | +1.2 |
| midpoint of constrained_pin_transition | 0.63365 | 0.27535 | -130.3 | -131.5 | +1.2 |
| midpoint of constrained_pin_transition | 0.63365 | 0.40372 | -113.5 | -114.5 | +1.0 |
| midpoint of constrained_pin_transition | 0.63365 | 0.51636 | -101.0 | -102.0 | +1.0 |
| midpoint of constrained_pin_transition | 0.63365 | 0.75093 | -78.8 | -80.0 | +1.2 |
| midpoint of constrained_pin_transition | 0.63365 | 1.0019 | -58.5 | -59.5 | +1.0 |
| midpoint of constrained_pin_transition | 0.63365 | 1.263 | -40.0 | -41.0 | +1.0 |
| midpoint of constrained_pin_transition | 0.63365 | 1.7546 | -9.5 | -10.5 | +1.0 |
| midpoint of constrained_pin_transition | 0.63365 | 2.5074 | 30.0 | 29.0 | +1.0 |
| midpoint of constrained_pin_transition | 0.87641 | 0.0186 | -201.2 | -202.0 | +0.8 |
| midpoint of constrained_pin_transition | 0.87641 | 0.082787 | -195.0 | -196.0 | +1.0 |
| midpoint of constrained_pin_transition | 0.87641 | 0.14697 | -187.0 | -188.0 | +1.0 |
| midpoint of constrained_pin_transition | 0.87641 | 0.17907 | -182.7 | -183.5 | +0.8 |
| midpoint of constrained_pin_transition | 0.87641 | 0.21116 | -178.5 | -179.5 | +1.0 |
| midpoint of constrained_pin_transition | 0.87641 | 0.27535 | -170.0 | -171.0 | +1.0 |
| midpoint of constrained_pin_transition | 0.87641 | 0.40372 | -155.2 | -156.0 | +0.8 |
| midpoint of constrained_pin_transition | 0.87641 | 0.51636 | -143.7 | -144.5 | +0.8 |
| midpoint of constrained_pin_transition | 0.87641 | 0.75093 | -123.0 | -124.0 | +1.0 |
| midpoint of constrained_pin_transition | 0.87641 | 1.0019 | -103.7 | -104.5 | +0.8 |
| midpoint of constrained_pin_transition | 0.87641 | 1.263 | -86.0 | -87.0 | +1.0 |
| midpoint of constrained_pin_transition | 0.87641 | 1.7546 | -56.2 | -57.0 | +0.8 |
| midpoint of constrained_pin_transition | 0.87641 | 2.5074 | -17.2 | -18.0 | +0.8 |
| midpoint of constrained_pin_transition | 1.1324 | 0.0186 | -225.2 | -225.5 | +0.3 |
| midpoint of constrained_pin_transition | 1.1324 | 0.082787 | -223.0 | -223.5 | +0.5 |
| midpoint of constrained_pin_transition | 1.1324 | 0.14697 | -218.5 | -219.0 | +0.5 |
| midpoint of constrained_pin_transition | 1.1324 | 0.17907 | -215.2 | -216.0 | +0.8 |
| midpoint of constrained_pin_transition | 1.1324 | 0.21116 | -212.2 | -212.5 | +0.3 |
| midpoint of constrained_pin_transition | 1.1324 | 0.27535 | -205.0 | -205.5 | +0.5 |
| midpoint of constrained_pin_transition | 1.1324 | 0.40372 | -192.2 | -192.5 | +0.3 |
| midpoint of constrained_pin_transition | 1.1324 | 0.51636 | -181.7 | -182.5 | +0.8 |
| midpoint of constrained_pin_transition | 1.1324 | 0.75093 | -162.7 | -163.0 | +0.3 |
| midpoint of constrained_pin_transition | 1.1324 | 1.0019 | -144.5 | -145.0 | +0.5 |
| midpoint of constrained_pin_transition | 1.1324 | 1.263 | -127.7 | -128.0 | +0.3 |
| midpoint of constrained_pin_transition | 1.1324 | 1.7546 | -98.7 | -99.5 | +0.8 |
| midpoint of constrained_pin_transition | 1.1324 | 2.5074 | -60.5 | -61.0 | +0.5 |
| midpoint of constrained_pin_transition | 1.3834 | 0.0186 | -245.3 | -245.5 | +0.2 |
| midpoint of constrained_pin_transition | 1.3834 | 0.082787 | -246.3 | -246.5 | +0.2 |
| midpoint of constrained_pin_transition | 1.3834 | 0.14697 | -244.8 | -245.5 | +0.7 |
| midpoint of constrained_pin_transition | 1.3834 | 0.17907 | -242.8 | -243.5 | +0.7 |
| midpoint of constrained_pin_transition | 1.3834 | 0.21116 | -240.5 | -241.0 | +0.5 |
| midpoint of constrained_pin_transition | 1.3834 | 0.27535 | -234.8 | -235.0 | +0.2 |
| midpoint of constrained_pin_transition | 1.3834 | 0.40372 | -223.5 | -224.0 | +0.5 |
| midpoint of constrained_pin_transition | 1.3834 | 0.51636 | -214.3 | -214.5 | +0.2 |
| midpoint of constrained_pin_transition | 1.3834 | 0.75093 | -196.8 | -197.0 | +0.2 |
| midpoint of constrained_pin_transition | 1.3834 | 1.0019 | -179.8 | -180.0 | +0.2 |
| midpoint of constrained_pin_transition | 1.3834 | 1.263 | -163.8 | -164.0 | +0.2 |
| midpoint of constrained_pin_transition | 1.3834 | 1.7546 | -135.8 | -136.0 | +0.2 |
| midpoint of constrained_pin_transition | 1.3834 | 2.5074 | -98.3 | -98.5 | +0.2 |
| midpoint of constrained_pin_transition | 1.7546 | 0.0186 | -269.8 | -270.5 | +0.8 |
| midpoint of constrained_pin_transition | 1.7546 | 0.082787 | -274.5 | -275.5 | +1.0 |
| midpoint of constrained_pin_transition | 1.7546 | 0.14697 | -277.2 | -278.5 | +1.2 |
| midpoint of constrained_pin_transition | 1.7546 | 0.17907 | -276.8 | -278.0 | +1.2 |
| midpoint of constrained_pin_transition | 1.7546 | 0.21116 | -275.5 | -276.5 | +1.0 |
| midpoint of constrained_pin_transition | 1.7546 | 0.27535 | -271.8 | -273.0 | +1.2 |
| midpoint of constrained_pin_transition | 1.7546 | 0.40372 | -262.8 | -264.0 | +1.2 |
| midpoint of constrained_pin_transition | 1.7546 | 0.51636 | -255.2 | -256.5 | +1.2 |
| midpoint of constrained_pin_transition | 1.7546 | 0.75093 | -239.8 | -241.0 | +1.2 |
| midpoint of constrained_pin_transition | 1.7546 | 1.0019 | -224.5 | -226.0 | +1.5 |
| midpoint of constrained_pin_transition | 1.7546 | 1.263 | -209.8 | -211.0 | +1.2 |
| midpoint of constrained_pin_transition | 1.7546 | 1.7546 | -183.2 | -184.5 | +1.2 |
| midpoint of constrained_pin_transition | 1.7546 | 2.5074 | -147.0 | -148.0 | +1.0 |
| midpoint of constrained_pin_transition | 2.2565 | 0.0186 | -298.8 | -299.5 | +0.7 |
| midpoint of constrained_pin_transition | 2.2565 | 0.082787 | -307.3 | -308.0 | +0.7 |
| midpoint of constrained_pin_transition | 2.2565 | 0.14697 | -315.0 | -315.5 | +0.5 |
| midpoint of constrained_pin_transition | 2.2565 | 0.17907 | -316.5 | -317.0 | +0.5 |
| midpoint of constrained_pin_transition | 2.2565 | 0.21116 | -316.8 | -317.5 | +0.7 |
| midpoint of constrained_pin_transition | 2.2565 | 0.27535 | -315.5 | -316.0 | +0.5 |
| midpoint of constrained_pin_transition | 2.2565 | 0.40372 | -309.5 | -310.5 | +1.0 |
| midpoint of constrained_pin_transition | 2.2565 | 0.51636 | -304.0 | -304.5 | +0.5 |
| midpoint of constrained_pin_transition | 2.2565 | 0.75093 | -291.5 | -292.5 | +1.0 |
| midpoint of constrained_pin_transition | 2.2565 | 1.0019 | -278.5 | -279.5 | +1.0 |
| midpoint of constrained_pin_transition | 2.2565 | 1.263 | -265.3 | -266.0 | +0.7 |
| midpoint of constrained_pin_transition | 2.2565 | 1.7546 | -240.8 | -241.5 | +0.7 |
| midpoint of constrained_pin_transition | 2.2565 | 2.5074 | -205.8 | -206.5 | +0.7 |
| midpoint of related_pin_transition | 0.0186 | 0.050694 | -10.0 | -9.5 | -0.5 |
| midpoint of related_pin_transition | 0.14697 | 0.050694 | -62.7 | -62.5 | -0.2 |
| midpoint of related_pin_transition | 0.24325 | 0.050694 | -93.5 | -93.0 | -0.5 |
| midpoint of related_pin_transition | 0.37163 | 0.050694 | -124.2 | -124.0 | -0.2 |
| midpoint of related_pin_transition | 0.51636 | 0.050694 | -151.0 | -151.0 | +0.0 |
| midpoint of related_pin_transition | 0.75093 | 0.050694 | -184.2 | -184.0 | -0.2 |
| midpoint of related_pin_transition | 1.0019 | 0.050694 | -212.0 | -212.0 | +0.0 |
| midpoint of related_pin_transition | 1.263 | 0.050694 | -236.2 | -235.5 | -0.7 |
| midpoint of related_pin_transition | 1.5037 | 0.050694 | -255.3 | -254.5 | -0.8 |
| midpoint of related_pin_transition | 2.0055 | 0.050694 | -289.0 | -288.0 | -1.0 |
| midpoint of related_pin_transition | 2.5074 | 0.050694 | -317.0 | -315.5 | -1.5 |
| midpoint of related_pin_transition | 0.0186 | 0.11488 | 9.8 | 10.5 | -0.7 |
| midpoint of related_pin_transition | 0.14697 | 0.11488 | -42.7 | -42.0 | -0.7 |
| midpoint of related_pin_transition | 0.24325 | 0.11488 | -74.7 | -74.0 | -0.7 |
| midpoint of related_pin_transition | 0.37163 | 0.11488 | -107.7 | -107.0 | -0.7 |
| midpoint of related_pin_transition | 0.51636 | 0.11488 | -137.2 | -137.0 | -0.2 |
| midpoint of related_pin_transition | 0.75093 | 0.11488 | -175.0 | -175.0 | +0.0 |
| midpoint of related_pin_transition | 1.0019 | 0.11488 | -207.0 | -207.0 | +0.0 |
| midpoint of related_pin_transition | 1.263 | 0.11488 | -234.5 | -235.0 | +0.5 |
| midpoint of related_pin_transition | 1.5037 | 0.11488 | -256.5 | -257.0 | +0.5 |
| midpoint of related_pin_transition | 2.0055 | 0.11488 | -295.3 | -295.5 | +0.2 |
| midpoint of related_pin_transition | 2.5074 | 0.11488 | -327.0 | -327.5 | +0.5 |
| midpoint of related_pin_transition | 0.0186 | 0.16302 | 22.0 | 22.0 | +0.0 |
| midpoint of related_pin_transition | 0.14697 | 0.16302 | -30.5 | -30.5 | -0.0 |
| midpoint of related_pin_transition | 0.24325 | 0.16302 | -63.0 | -62.5 | -0.5 |
| midpoint of related_pin_transition | 0.37163 | 0.16302 | -96.8 | -96.5 | -0.2 |
| midpoint of related_pin_transition | 0.51636 | 0.16302 | -127.5 | -127.5 | +0.0 |
| midpoint of related_pin_transition | 0.75093 | 0.16302 | -167.8 | -167.5 | -0.2 |
| midpoint of related_pin_transition | 1.0019 | 0.16302 | -202.0 | -202.0 | +0.0 |
| midpoint of related_pin_transition | 1.263 | 0.16302 | -231.8 | -232.0 | +0.2 |
| midpoint of related_pin_transition | 1.5037 | 0.16302 | -255.8 | -256.0 | +0.2 |
| midpoint of related_pin_transition | 2.0055 | 0.16302 | -298.2 | -298.5 | +0.2 |
| midpoint of related_pin_transition | 2.5074 | 0.16302 | -333.2 | -333.5 | +0.2 |
| midpoint of related_pin_transition | 0.0186 | 0.19511 | 29.0 | 29.0 | -0.0 |
| midpoint of related_pin_transition | 0.14697 | 0.19511 | -23.8 | -23.5 | -0.3 |
| midpoint of related_pin_transition | 0.24325 | 0.19511 | -56.3 | -56.0 | -0.3 |
| midpoint of related_pin_transition | 0.37163 | 0.19511 | -90.5 | -90.5 | -0.0 |
| midpoint of related_pin_transition | 0.51636 | 0.19511 | -121.8 | -122.0 | +0.2 |
| midpoint of related_pin_transition | 0.75093 | 0.19511 | -163.0 | -163.0 | -0.0 |
| midpoint of related_pin_transition | 1.0019 | 0.19511 | -198.3 | -198.5 | +0.2 |
| midpoint of related_pin_transition | 1.263 | 0.19511 | -229.3 | -229.5 | +0.2 |
| midpoint of related_pin_transition | 1.5037 | 0.19511 | -254.0 | -254.0 | -0.0 |
| midpoint of related_pin_transition | 2.0055 | 0.19511 | -298.3 | -298.5 | +0.2 |
| midpoint of related_pin_transition | 2.5074 | 0.19511 | -335.0 | -335.0 | +0.0 |
| midpoint of related_pin_transition | 0.0186 | 0.24325 | 38.2 | 38.5 | -0.3 |
| midpoint of related_pin_transition | 0.14697 | 0.24325 | -14.5 | -14.0 | -0.5 |
| midpoint of related_pin_transition | 0.24325 | 0.24325 | -47.3 | -47.0 | -0.3 |
| midpoint of related_pin_transition | 0.37163 | 0.24325 | -82.0 | -82.0 | -0.0 |
| midpoint of related_pin_transition | 0.51636 | 0.24325 | -114.0 | -114.0 | -0.0 |
| midpoint of related_pin_transition | 0.75093 | 0.24325 | -156.0 | -156.0 | -0.0 |
| midpoint of related_pin_transition | 1.0019 | 0.24325 | -192.5 | -192.5 | -0.0 |
| midpoint of related_pin_transition | 1.263 | 0.24325 | -224.8 | -224.5 | -0.3 |
| midpoint of related_pin_transition | 1.5037 | 0.24325 | -250.5 | -250.5 | -0.0 |
| midpoint of related_pin_transition | 2.0055 | 0.24325 | -296.8 | -297.0 | +0.2 |
| midpoint of related_pin_transition | 2.5074 | 0.24325 | -335.5 | -335.5 | +0.0 |
| midpoint of related_pin_transition | 0.0186 | 0.33954 | 53.8 | 54.5 | -0.7 |
| midpoint of related_pin_transition | 0.14697 | 0.33954 | 1.3 | 1.5 | -0.2 |
| midpoint of related_pin_transition | 0.24325 | 0.33954 | -32.0 | -31.5 | -0.5 |
| midpoint of related_pin_transition | 0.37163 | 0.33954 | -67.2 | -67.0 | -0.2 |
| midpoint of related_pin_transition | 0.51636 | 0.33954 | -100.2 | -99.5 | -0.7 |
| midpoint of related_pin_transition | 0.75093 | 0.33954 | -143.5 | -143.5 | +0.0 |
| midpoint of related_pin_transition | 1.0019 | 0.33954 | -181.7 | -181.5 | -0.2 |
| midpoint of related_pin_transition | 1.263 | 0.33954 | -215.5 | -215.5 | +0.0 |
| midpoint of related_pin_transition | 1.5037 | 0.33954 | -242.7 | -242.5 | -0.2 |
| midpoint of related_pin_transition | 2.0055 | 0.33954 | -291.7 | -292.0 | +0.3 |
| midpoint of related_pin_transition | 2.5074 | 0.33954 | -333.2 | -333.5 | +0.3 |
| midpoint of related_pin_transition | 0.0186 | 0.46004 | 70.5 | 70.5 | +0.0 |
| midpoint of related_pin_transition | 0.14697 | 0.46004 | 18.0 | 18.0 | -0.0 |
| midpoint of related_pin_transition | 0.24325 | 0.46004 | -15.5 | -15.0 | -0.5 |
| midpoint of related_pin_transition | 0.37163 | 0.46004 | -51.2 | -51.0 | -0.2 |
| midpoint of related_pin_transition | 0.51636 | 0.46004 | -85.0 | -84.5 | -0.5 |
| midpoint of related_pin_transition | 0.75093 | 0.46004 | -129.5 | -129.5 | +0.0 |
| midpoint of related_pin_transition | 1.0019 | 0.46004 | -169.5 | -169.0 | -0.5 |
| midpoint of related_pin_transition | 1.263 | 0.46004 | -204.5 | -204.5 | +0.0 |
| midpoint of related_pin_transition | 1.5037 | 0.46004 | -233.2 | -233.0 | -0.2 |
| midpoint of related_pin_transition | 2.0055 | 0.46004 | -284.8 | -285.0 | +0.2 |
| midpoint of related_pin_transition | 2.5074 | 0.46004 | -328.8 | -329.0 | +0.2 |
| midpoint of related_pin_transition | 0.0186 | 0.63365 | 89.8 | 90.5 | -0.7 |
| midpoint of related_pin_transition | 0.14697 | 0.63365 | 37.3 | 38.0 | -0.7 |
| midpoint of related_pin_transition | 0.24325 | 0.63365 | 3.8 | 4.5 | -0.7 |
| midpoint of related_pin_transition | 0.37163 | 0.63365 | -32.7 | -32.0 | -0.7 |
| midpoint of related_pin_transition | 0.51636 | 0.63365 | -67.0 | -66.0 | -1.0 |
| midpoint of related_pin_transition | 0.75093 | 0.63365 | -112.7 | -112.5 | -0.2 |
| midpoint of related_pin_transition | 1.0019 | 0.63365 | -154.0 | -153.5 | -0.5 |
| midpoint of related_pin_transition | 1.263 | 0.63365 | -190.5 | -190.0 | -0.5 |
| midpoint of related_pin_transition | 1.5037 | 0.63365 | -220.5 | -220.0 | -0.5 |
| midpoint of related_pin_transition | 2.0055 | 0.63365 | -274.5 | -274.5 | +0.0 |
| midpoint of related_pin_transition | 2.5074 | 0.63365 | -321.0 | -321.0 | +0.0 |
| midpoint of related_pin_transition | 0.0186 | 0.87641 | 112.5 | 113.0 | -0.5 |
| midpoint of related_pin_transition | 0.14697 | 0.87641 | 60.2 | 60.5 | -0.3 |
| midpoint of related_pin_transition | 0.24325 | 0.87641 | 26.7 | 27.0 | -0.3 |
| midpoint of related_pin_transition | 0.37163 | 0.87641 | -10.3 | -10.0 | -0.3 |
| midpoint of related_pin_transition | 0.51636 | 0.87641 | -45.0 | -44.5 | -0.5 |
| midpoint of related_pin_transition | 0.75093 | 0.87641 | -92.3 | -92.0 | -0.3 |
| midpoint of related_pin_transition | 1.0019 | 0.87641 | -134.5 | -134.0 | -0.5 |
| midpoint of related_pin_transition | 1.263 | 0.87641 | -172.8 | -172.5 | -0.3 |
| midpoint of related_pin_transition | 1.5037 | 0.87641 | -203.8 | -203.5 | -0.3 |
| midpoint of related_pin_transition | 2.0055 | 0.87641 | -260.5 | -260.5 | -0.0 |
| midpoint of related_pin_transition | 2.5074 | 0.87641 | -309.5 | -309.5 | -0.0 |
| midpoint of related_pin_transition | 0.0186 | 1.1324 | 132.7 | 133.0 | -0.3 |
| midpoint of related_pin_transition | 0.14697 | 1.1324 | 80.5 | 81.0 | -0.5 |
| midpoint of related_pin_transition | 0.24325 | 1.1324 | 47.0 | 47.5 | -0.5 |
| midpoint of related_pin_transition | 0.37163 | 1.1324 | 10.0 | 10.0 | -0.0 |
| midpoint of related_pin_transition | 0.51636 | 1.1324 | -25.3 | -25.0 | -0.3 |
| midpoint of related_pin_transition | 0.75093 | 1.1324 | -73.3 | -73.0 | -0.3 |
| midpoint of related_pin_transition | 1.0019 | 1.1324 | -116.5 | -116.5 | -0.0 |
| midpoint of related_pin_transition | 1.263 | 1.1324 | -155.8 | -155.5 | -0.3 |
| midpoint of related_pin_transition | 1.5037 | 1.1324 | -187.8 | -187.5 | -0.3 |
| midpoint of related_pin_transition | 2.0055 | 1.1324 | -246.5 | -246.5 | -0.0 |
| midpoint of related_pin_transition | 2.5074 | 1.1324 | -297.3 | -297.0 | -0.3 |
| midpoint of related_pin_transition | 0.0186 | 1.5088 | 157.8 | 158.5 | -0.8 |
| midpoint of related_pin_transition | 0.14697 | 1.5088 | 105.8 | 106.5 | -0.8 |
| midpoint of related_pin_transition | 0.24325 | 1.5088 | 72.2 | 73.0 | -0.8 |
| midpoint of related_pin_transition | 0.37163 | 1.5088 | 35.0 | 35.5 | -0.5 |
| midpoint of related_pin_transition | 0.51636 | 1.5088 | -0.5 | 0.0 | -0.5 |
| midpoint of related_pin_transition | 0.75093 | 1.5088 | -49.0 | -48.5 | -0.5 |
| midpoint of related_pin_transition | 1.0019 | 1.5088 | -93.2 | -92.5 | -0.8 |
| midpoint of related_pin_transition | 1.263 | 1.5088 | -133.2 | -133.0 | -0.2 |
| midpoint of related_pin_transition | 1.5037 | 1.5088 | -166.2 | -166.0 | -0.2 |
| midpoint of related_pin_transition | 2.0055 | 1.5088 | -226.8 | -226.5 | -0.2 |
| midpoint of related_pin_transition | 2.5074 | 1.5088 | -279.2 | -279.0 | -0.2 |
| midpoint of related_pin_transition | 0.0186 | 2.131 | 192.8 | 193.5 | -0.8 |
| midpoint of related_pin_transition | 0.14697 | 2.131 | 141.2 | 142.0 | -0.8 |
| midpoint of related_pin_transition | 0.24325 | 2.131 | 108.0 | 109.0 | -1.0 |
| midpoint of related_pin_transition | 0.37163 | 2.131 | 70.5 | 71.5 | -1.0 |
| midpoint of related_pin_transition | 0.51636 | 2.131 | 34.7 | 35.5 | -0.8 |
| midpoint of related_pin_transition | 0.75093 | 2.131 | -14.3 | -13.5 | -0.8 |
| midpoint of related_pin_transition | 1.0019 | 2.131 | -59.2 | -58.5 | -0.7 |
| midpoint of related_pin_transition | 1.263 | 2.131 | -100.0 | -99.5 | -0.5 |
| midpoint of related_pin_transition | 1.5037 | 2.131 | -134.0 | -133.5 | -0.5 |
| midpoint of related_pin_transition | 2.0055 | 2.131 | -196.2 | -195.5 | -0.8 |
| midpoint of related_pin_transition | 2.5074 | 2.131 | -250.2 | -250.0 | -0.2 |

Worst cell centre +1.6 ps at constrained_pin_transition 1.7546, related_pin_transition 0.1148785.
Worst midpoint of constrained_pin_transition +1.5 ps at constrained_pin_transition 1.7546, related_pin_transition 1.0019.
Worst midpoint of related_pin_transition -1.5 ps at constrained_pin_transition 2.5074, related_pin_transition 0.050694.
