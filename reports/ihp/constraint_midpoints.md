# Constraint grids of sg13g2_dfrbp_1

Made by `ocflop --build build/refine3-ihp midpoints --kit ihp-sg13g2 --jobs 2 --report reports/ihp/constraint_midpoints.md --write-kit` at commit 9e12960 on 2026-12-21.

Each table is first scanned at 0.1 ps along three lines of each slew, at the other slew's first, middle and last kit point. Its grid is placed from the scans with the kit's points kept: the smallest grid, by entries, whose every cell lies within 1.5 ps of the scans, where a cell's error is the error of its interval of one slew plus that of the other when the two have the same sign. Each round then bisects every cell centre and the midpoint of every interval on every grid line, and compares each with what STA reads there, bilinear interpolation of the grid. A point "midpoint of X" halves an interval of the slew X on a grid line of the other slew. A midpoint more than 2 ps off mends its own interval, and a centre more than 2 ps off whose four edge midpoints pass mends the interval of the slew whose edge midpoints lie further off, or of the other slew when that one cannot. An interval is mended by moving one of its two points to a scanned slew inside it, when the two intervals that point then bounds stay within 1.5 ps of the scans and the point is neither a kit point nor moved before. Otherwise it gains the scanned slew where the scans lie furthest from interpolation, while its axis holds fewer than 13 points. The next round judges the new grid. The kit's own points come from the same deck as in `ocflop char`, every other entry from a search bracketed by the scans. Times are in ps and slews in ns. The difference is the interpolated value less the simulated one.

### Cost

| stage | searches | transients |
|---|---|---|
| kit points | 64 | 536 |
| scans | 588 | 5988 |
| round 1 | 1964 | 11744 |
| all | 2616 | 18268 |

## DR-QR: setup_rising rise_constraint

### Scans

Along constrained_pin_transition, at related_pin_transition 0.0186, 0.51636, 2.5074:

| constrained_pin_transition | 0.0186 | 0.51636 | 2.5074 |
|---|---|---|---|
| 0.0186 | 120.5 | 46.6 | -36.6 |
| 0.050693 | 132.7 | 58.6 | -24.7 |
| 0.082787 | 145.2 | 70.7 | -13.0 |
| 0.11488 | 157.6 | 82.5 | -1.6 |
| 0.14697 | 169.7 | 94.1 | 9.3 |
| 0.17907 | 181.6 | 105.1 | 19.7 |
| 0.21116 | 193.0 | 115.6 | 29.5 |
| 0.24325 | 204.2 | 125.5 | 38.8 |
| 0.27535 | 215.0 | 135.0 | 47.5 |
| 0.30744 | 225.4 | 144.0 | 55.7 |
| 0.33953 | 235.0 | 152.5 | 63.5 |
| 0.37163 | 244.3 | 160.6 | 70.9 |
| 0.40372 | 253.2 | 168.4 | 77.9 |
| 0.43581 | 261.9 | 175.9 | 84.7 |
| 0.46791 | 270.2 | 183.1 | 91.1 |
| 0.5 | 278.2 | 190.1 | 97.3 |
| 0.51636 | 282.2 | 193.6 | 100.4 |
| 0.75093 | 333.4 | 238.2 | 139.7 |
| 1.0019 | 379.1 | 278.5 | 174.9 |
| 1.2528 | 418.5 | 313.5 | 205.4 |
| 1.263 | 420.0 | 314.8 | 206.6 |
| 1.5037 | 453.4 | 344.6 | 232.8 |
| 1.7546 | 484.7 | 372.8 | 257.6 |
| 2.0055 | 513.3 | 398.7 | 280.5 |
| 2.2565 | 539.7 | 422.6 | 301.7 |
| 2.5074 | 564.3 | 444.8 | 321.6 |

Along related_pin_transition, at constrained_pin_transition 0.0186, 0.51636, 2.5074:

| related_pin_transition | 0.0186 | 0.51636 | 2.5074 |
|---|---|---|---|
| 0.0186 | 120.5 | 282.2 | 564.3 |
| 0.050693 | 106.0 | 267.7 | 547.4 |
| 0.082787 | 95.7 | 256.4 | 533.5 |
| 0.11488 | 88.5 | 247.6 | 522.3 |
| 0.14697 | 82.6 | 240.3 | 512.2 |
| 0.17907 | 77.8 | 234.0 | 503.4 |
| 0.21116 | 73.6 | 228.5 | 495.5 |
| 0.24325 | 69.9 | 223.6 | 488.5 |
| 0.27535 | 66.5 | 219.1 | 482.0 |
| 0.30744 | 63.5 | 215.1 | 476.2 |
| 0.33953 | 60.5 | 211.2 | 470.6 |
| 0.37163 | 57.7 | 207.6 | 465.3 |
| 0.40372 | 55.1 | 204.2 | 460.4 |
| 0.43581 | 52.5 | 201.0 | 455.7 |
| 0.46791 | 50.1 | 197.9 | 451.2 |
| 0.5 | 47.8 | 195.0 | 447.0 |
| 0.51636 | 46.6 | 193.6 | 444.8 |
| 0.75093 | 31.5 | 175.3 | 419.0 |
| 1.0019 | 17.8 | 159.6 | 397.1 |
| 1.2528 | 6.0 | 146.4 | 379.3 |
| 1.263 | 5.6 | 145.9 | 378.6 |
| 1.5037 | -4.3 | 135.0 | 364.3 |
| 1.7546 | -13.6 | 125.0 | 351.5 |
| 2.0055 | -21.9 | 116.1 | 340.3 |
| 2.2565 | -29.5 | 107.9 | 330.5 |
| 2.5074 | -36.6 | 100.4 | 321.6 |

### Placement

Placed 11 x 11 within 1.5 ps.

| slew | points | above the scans | below the scans |
|---|---|---|---|
| constrained_pin_transition | 0.0186, 0.17907, 0.30744, 0.46791, 0.51636, 0.75093, 1.0019, 1.263, 1.5037, 2.0055, 2.5074 | 0.02 | 1.35 |
| related_pin_transition | 0.0186, 0.050693, 0.082787, 0.17907, 0.30744, 0.51636, 0.75093, 1.0019, 1.263, 1.7546, 2.5074 | 1.33 | 0.00 |

On the scans a cell lies at worst 1.35 ps off.

Placed per slew alone, each slew within 1.5 ps of its own scans, the grid would be 11 x 11 with a cell 1.43 ps off on the scans.

### Round 1, 11 x 11

constrained_pin_transition: 0.0186, 0.17907, 0.30744, 0.46791, 0.51636, 0.75093, 1.0019, 1.263, 1.5037, 2.0055, 2.5074

related_pin_transition: 0.0186, 0.050693, 0.082787, 0.17907, 0.30744, 0.51636, 0.75093, 1.0019, 1.263, 1.7546, 2.5074

Worst cell centre +1.6 ps at constrained_pin_transition 0.492135, related_pin_transition 0.1309285.
Worst midpoint of constrained_pin_transition -1.8 ps at constrained_pin_transition 1.7546, related_pin_transition 0.17907.
Worst midpoint of related_pin_transition +1.7 ps at constrained_pin_transition 1.0019, related_pin_transition 0.13093.

0 of 100 centres and 0 of 220 midpoints on grid lines lie more than 2 ps from interpolation.

### Final grid, 11 x 11

| point | constrained_pin_transition | related_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|---|
| centre | 0.098835 | 0.0346465 | 144.0 | 144.0 | +0.0 |
| centre | 0.098835 | 0.06674 | 131.6 | 131.5 | +0.1 |
| centre | 0.098835 | 0.1309285 | 117.4 | 116.5 | +0.9 |
| centre | 0.098835 | 0.243255 | 100.8 | 100.5 | +0.2 |
| centre | 0.098835 | 0.4119 | 84.8 | 85.0 | -0.2 |
| centre | 0.098835 | 0.633645 | 68.4 | 69.0 | -0.6 |
| centre | 0.098835 | 0.876415 | 53.6 | 54.5 | -0.9 |
| centre | 0.098835 | 1.13245 | 40.6 | 41.5 | -0.9 |
| centre | 0.098835 | 1.5088 | 24.8 | 25.5 | -0.8 |
| centre | 0.098835 | 2.131 | 3.4 | 4.0 | -0.6 |
| centre | 0.243255 | 0.0346465 | 196.6 | 197.0 | -0.4 |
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
| centre | 0.492135 | 0.1309285 | 239.6 | 238.0 | +1.6 |
| centre | 0.492135 | 0.243255 | 219.2 | 218.5 | +0.8 |
| centre | 0.492135 | 0.4119 | 199.4 | 198.5 | +0.9 |
| centre | 0.492135 | 0.633645 | 179.6 | 179.0 | +0.6 |
| centre | 0.492135 | 0.876415 | 162.8 | 162.5 | +0.2 |
| centre | 0.492135 | 1.13245 | 148.1 | 148.0 | +0.1 |
| centre | 0.492135 | 1.5088 | 130.9 | 130.5 | +0.4 |
| centre | 0.492135 | 2.131 | 108.2 | 107.5 | +0.7 |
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
| centre | 0.876415 | 0.876415 | 229.5 | 230.0 | -0.5 |
| centre | 0.876415 | 1.13245 | 213.4 | 213.5 | -0.1 |
| centre | 0.876415 | 1.5088 | 194.8 | 194.5 | +0.2 |
| centre | 0.876415 | 2.131 | 170.5 | 170.0 | +0.5 |
| centre | 1.13245 | 0.0346465 | 392.0 | 392.5 | -0.5 |
| centre | 1.13245 | 0.06674 | 378.1 | 378.5 | -0.4 |
| centre | 1.13245 | 0.1309285 | 359.0 | 358.0 | +1.0 |
| centre | 1.13245 | 0.243255 | 334.5 | 334.0 | +0.5 |
| centre | 1.13245 | 0.4119 | 309.9 | 309.5 | +0.4 |
| centre | 1.13245 | 0.633645 | 286.0 | 286.0 | +0.0 |
| centre | 1.13245 | 0.876415 | 266.0 | 266.0 | +0.0 |
| centre | 1.13245 | 1.13245 | 249.0 | 249.0 | -0.0 |
| centre | 1.13245 | 1.5088 | 229.5 | 229.0 | +0.5 |
| centre | 1.13245 | 2.131 | 204.4 | 204.0 | +0.4 |
| centre | 1.38335 | 0.0346465 | 428.9 | 429.0 | -0.1 |
| centre | 1.38335 | 0.06674 | 414.6 | 415.0 | -0.4 |
| centre | 1.38335 | 0.1309285 | 394.8 | 393.5 | +1.2 |
| centre | 1.38335 | 0.243255 | 369.4 | 368.5 | +0.9 |
| centre | 1.38335 | 0.4119 | 343.8 | 343.0 | +0.8 |
| centre | 1.38335 | 0.633645 | 318.6 | 318.5 | +0.1 |
| centre | 1.38335 | 0.876415 | 297.6 | 297.5 | +0.1 |
| centre | 1.38335 | 1.13245 | 279.9 | 280.0 | -0.1 |
| centre | 1.38335 | 1.5088 | 259.5 | 259.0 | +0.5 |
| centre | 1.38335 | 2.131 | 233.6 | 233.0 | +0.6 |
| centre | 1.7546 | 0.0346465 | 475.4 | 476.5 | -1.1 |
| centre | 1.7546 | 0.06674 | 460.6 | 462.0 | -1.4 |
| centre | 1.7546 | 0.1309285 | 439.9 | 440.0 | -0.1 |
| centre | 1.7546 | 0.243255 | 413.4 | 413.5 | -0.1 |
| centre | 1.7546 | 0.4119 | 386.5 | 386.0 | +0.5 |
| centre | 1.7546 | 0.633645 | 359.9 | 360.5 | -0.6 |
| centre | 1.7546 | 0.876415 | 337.8 | 338.5 | -0.8 |
| centre | 1.7546 | 1.13245 | 319.1 | 320.0 | -0.9 |
| centre | 1.7546 | 1.5088 | 297.8 | 298.0 | -0.2 |
| centre | 1.7546 | 2.131 | 270.9 | 271.0 | -0.1 |
| centre | 2.25645 | 0.0346465 | 530.6 | 531.5 | -0.9 |
| centre | 2.25645 | 0.06674 | 515.4 | 516.0 | -0.6 |
| centre | 2.25645 | 0.1309285 | 493.8 | 493.5 | +0.2 |
| centre | 2.25645 | 0.243255 | 465.9 | 465.5 | +0.4 |
| centre | 2.25645 | 0.4119 | 437.4 | 437.0 | +0.4 |
| centre | 2.25645 | 0.633645 | 409.2 | 409.5 | -0.2 |
| centre | 2.25645 | 0.876415 | 386.0 | 386.0 | +0.0 |
| centre | 2.25645 | 1.13245 | 366.4 | 366.5 | -0.1 |
| centre | 2.25645 | 1.5088 | 343.9 | 343.5 | +0.4 |
| centre | 2.25645 | 2.131 | 315.9 | 315.5 | +0.4 |
| midpoint of constrained_pin_transition | 0.098835 | 0.0186 | 151.2 | 151.5 | -0.2 |
| midpoint of constrained_pin_transition | 0.098835 | 0.050693 | 136.8 | 137.0 | -0.2 |
| midpoint of constrained_pin_transition | 0.098835 | 0.082787 | 126.5 | 127.0 | -0.5 |
| midpoint of constrained_pin_transition | 0.098835 | 0.17907 | 108.2 | 108.5 | -0.2 |
| midpoint of constrained_pin_transition | 0.098835 | 0.30744 | 93.2 | 94.0 | -0.8 |
| midpoint of constrained_pin_transition | 0.098835 | 0.51636 | 76.2 | 77.0 | -0.8 |
| midpoint of constrained_pin_transition | 0.098835 | 0.75093 | 60.5 | 61.5 | -1.0 |
| midpoint of constrained_pin_transition | 0.098835 | 1.0019 | 46.8 | 48.0 | -1.2 |
| midpoint of constrained_pin_transition | 0.098835 | 1.263 | 34.5 | 35.5 | -1.0 |
| midpoint of constrained_pin_transition | 0.098835 | 1.7546 | 15.0 | 16.0 | -1.0 |
| midpoint of constrained_pin_transition | 0.098835 | 2.5074 | -8.2 | -7.0 | -1.2 |
| midpoint of constrained_pin_transition | 0.24325 | 0.0186 | 203.7 | 204.5 | -0.8 |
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
| midpoint of constrained_pin_transition | 0.49213 | 0.082787 | 250.7 | 251.0 | -0.3 |
| midpoint of constrained_pin_transition | 0.49213 | 0.17907 | 228.5 | 228.5 | -0.0 |
| midpoint of constrained_pin_transition | 0.49213 | 0.30744 | 210.0 | 210.0 | -0.0 |
| midpoint of constrained_pin_transition | 0.49213 | 0.51636 | 188.7 | 188.5 | +0.2 |
| midpoint of constrained_pin_transition | 0.49213 | 0.75093 | 170.5 | 170.5 | -0.0 |
| midpoint of constrained_pin_transition | 0.49213 | 1.0019 | 155.0 | 155.0 | -0.0 |
| midpoint of constrained_pin_transition | 0.49213 | 1.263 | 141.2 | 141.5 | -0.3 |
| midpoint of constrained_pin_transition | 0.49213 | 1.7546 | 120.5 | 120.5 | -0.0 |
| midpoint of constrained_pin_transition | 0.49213 | 2.5074 | 96.0 | 96.0 | -0.0 |
| midpoint of constrained_pin_transition | 0.63365 | 0.0186 | 308.0 | 309.5 | -1.5 |
| midpoint of constrained_pin_transition | 0.63365 | 0.050693 | 293.5 | 294.5 | -1.0 |
| midpoint of constrained_pin_transition | 0.63365 | 0.082787 | 281.8 | 283.0 | -1.2 |
| midpoint of constrained_pin_transition | 0.63365 | 0.17907 | 258.5 | 259.5 | -1.0 |
| midpoint of constrained_pin_transition | 0.63365 | 0.30744 | 238.8 | 239.5 | -0.7 |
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
| midpoint of constrained_pin_transition | 0.87641 | 1.0019 | 220.7 | 221.5 | -0.8 |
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
| midpoint of constrained_pin_transition | 1.1324 | 1.0019 | 256.7 | 257.5 | -0.8 |
| midpoint of constrained_pin_transition | 1.1324 | 1.263 | 241.2 | 241.5 | -0.3 |
| midpoint of constrained_pin_transition | 1.1324 | 1.7546 | 217.7 | 218.0 | -0.3 |
| midpoint of constrained_pin_transition | 1.1324 | 2.5074 | 191.0 | 191.5 | -0.5 |
| midpoint of constrained_pin_transition | 1.3834 | 0.0186 | 436.8 | 437.5 | -0.7 |
| midpoint of constrained_pin_transition | 1.3834 | 0.050693 | 421.0 | 421.5 | -0.5 |
| midpoint of constrained_pin_transition | 1.3834 | 0.082787 | 408.3 | 409.0 | -0.7 |
| midpoint of constrained_pin_transition | 1.3834 | 0.17907 | 381.3 | 381.5 | -0.2 |
| midpoint of constrained_pin_transition | 1.3834 | 0.30744 | 357.5 | 357.5 | +0.0 |
| midpoint of constrained_pin_transition | 1.3834 | 0.51636 | 330.0 | 330.5 | -0.5 |
| midpoint of constrained_pin_transition | 1.3834 | 0.75093 | 307.3 | 307.5 | -0.2 |
| midpoint of constrained_pin_transition | 1.3834 | 1.0019 | 288.0 | 288.5 | -0.5 |
| midpoint of constrained_pin_transition | 1.3834 | 1.263 | 271.8 | 272.0 | -0.2 |
| midpoint of constrained_pin_transition | 1.3834 | 1.7546 | 247.3 | 247.5 | -0.2 |
| midpoint of constrained_pin_transition | 1.3834 | 2.5074 | 220.0 | 220.0 | +0.0 |
| midpoint of constrained_pin_transition | 1.7546 | 0.0186 | 483.5 | 485.0 | -1.5 |
| midpoint of constrained_pin_transition | 1.7546 | 0.050693 | 467.2 | 468.5 | -1.2 |
| midpoint of constrained_pin_transition | 1.7546 | 0.082787 | 454.0 | 455.5 | -1.5 |
| midpoint of constrained_pin_transition | 1.7546 | 0.17907 | 425.8 | 427.5 | -1.8 |
| midpoint of constrained_pin_transition | 1.7546 | 0.30744 | 401.0 | 402.0 | -1.0 |
| midpoint of constrained_pin_transition | 1.7546 | 0.51636 | 372.0 | 373.0 | -1.0 |
| midpoint of constrained_pin_transition | 1.7546 | 0.75093 | 347.8 | 349.0 | -1.2 |
| midpoint of constrained_pin_transition | 1.7546 | 1.0019 | 327.8 | 329.0 | -1.2 |
| midpoint of constrained_pin_transition | 1.7546 | 1.263 | 310.5 | 311.5 | -1.0 |
| midpoint of constrained_pin_transition | 1.7546 | 1.7546 | 285.0 | 286.0 | -1.0 |
| midpoint of constrained_pin_transition | 1.7546 | 2.5074 | 256.8 | 258.0 | -1.2 |
| midpoint of constrained_pin_transition | 2.2565 | 0.0186 | 539.0 | 540.0 | -1.0 |
| midpoint of constrained_pin_transition | 2.2565 | 0.050693 | 522.3 | 523.5 | -1.2 |
| midpoint of constrained_pin_transition | 2.2565 | 0.082787 | 508.5 | 509.5 | -1.0 |
| midpoint of constrained_pin_transition | 2.2565 | 0.17907 | 479.0 | 480.0 | -1.0 |
| midpoint of constrained_pin_transition | 2.2565 | 0.30744 | 452.8 | 453.5 | -0.7 |
| midpoint of constrained_pin_transition | 2.2565 | 0.51636 | 422.0 | 423.0 | -1.0 |
| midpoint of constrained_pin_transition | 2.2565 | 0.75093 | 396.5 | 397.5 | -1.0 |
| midpoint of constrained_pin_transition | 2.2565 | 1.0019 | 375.5 | 376.0 | -0.5 |
| midpoint of constrained_pin_transition | 2.2565 | 1.263 | 357.3 | 358.0 | -0.7 |
| midpoint of constrained_pin_transition | 2.2565 | 1.7546 | 330.5 | 331.5 | -1.0 |
| midpoint of constrained_pin_transition | 2.2565 | 2.5074 | 301.3 | 302.0 | -0.7 |
| midpoint of related_pin_transition | 0.0186 | 0.034646 | 113.3 | 113.0 | +0.3 |
| midpoint of related_pin_transition | 0.17907 | 0.034646 | 174.8 | 174.0 | +0.8 |
| midpoint of related_pin_transition | 0.30744 | 0.034646 | 218.5 | 218.0 | +0.5 |
| midpoint of related_pin_transition | 0.46791 | 0.034646 | 263.3 | 263.0 | +0.3 |
| midpoint of related_pin_transition | 0.51636 | 0.034646 | 275.3 | 275.0 | +0.3 |
| midpoint of related_pin_transition | 0.75093 | 0.034646 | 326.3 | 326.0 | +0.3 |
| midpoint of related_pin_transition | 1.0019 | 0.034646 | 371.8 | 371.5 | +0.3 |
| midpoint of related_pin_transition | 1.263 | 0.034646 | 412.3 | 412.0 | +0.3 |
| midpoint of related_pin_transition | 1.5037 | 0.034646 | 445.5 | 445.0 | +0.5 |
| midpoint of related_pin_transition | 2.0055 | 0.034646 | 505.3 | 505.0 | +0.3 |
| midpoint of related_pin_transition | 2.5074 | 0.034646 | 556.0 | 555.5 | +0.5 |
| midpoint of related_pin_transition | 0.0186 | 0.06674 | 101.0 | 100.5 | +0.5 |
| midpoint of related_pin_transition | 0.17907 | 0.06674 | 162.2 | 161.5 | +0.8 |
| midpoint of related_pin_transition | 0.30744 | 0.06674 | 206.0 | 205.5 | +0.5 |
| midpoint of related_pin_transition | 0.46791 | 0.06674 | 250.5 | 250.0 | +0.5 |
| midpoint of related_pin_transition | 0.51636 | 0.06674 | 262.2 | 262.0 | +0.2 |
| midpoint of related_pin_transition | 0.75093 | 0.06674 | 313.0 | 312.5 | +0.5 |
| midpoint of related_pin_transition | 1.0019 | 0.06674 | 358.0 | 357.5 | +0.5 |
| midpoint of related_pin_transition | 1.263 | 0.06674 | 398.2 | 398.0 | +0.2 |
| midpoint of related_pin_transition | 1.5037 | 0.06674 | 431.0 | 431.0 | +0.0 |
| midpoint of related_pin_transition | 2.0055 | 0.06674 | 490.3 | 490.0 | +0.3 |
| midpoint of related_pin_transition | 2.5074 | 0.06674 | 540.5 | 540.5 | +0.0 |
| midpoint of related_pin_transition | 0.0186 | 0.13093 | 87.0 | 85.5 | +1.5 |
| midpoint of related_pin_transition | 0.17907 | 0.13093 | 147.7 | 146.5 | +1.2 |
| midpoint of related_pin_transition | 0.30744 | 0.13093 | 190.5 | 189.0 | +1.5 |
| midpoint of related_pin_transition | 0.46791 | 0.13093 | 234.0 | 232.5 | +1.5 |
| midpoint of related_pin_transition | 0.51636 | 0.13093 | 245.2 | 244.0 | +1.2 |
| midpoint of related_pin_transition | 0.75093 | 0.13093 | 295.0 | 293.5 | +1.5 |
| midpoint of related_pin_transition | 1.0019 | 0.13093 | 339.2 | 337.5 | +1.7 |
| midpoint of related_pin_transition | 1.263 | 0.13093 | 378.7 | 377.0 | +1.7 |
| midpoint of related_pin_transition | 1.5037 | 0.13093 | 410.7 | 409.5 | +1.2 |
| midpoint of related_pin_transition | 2.0055 | 0.13093 | 469.0 | 467.5 | +1.5 |
| midpoint of related_pin_transition | 2.5074 | 0.13093 | 518.5 | 517.0 | +1.5 |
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
| midpoint of related_pin_transition | 2.5074 | 0.24325 | 490.0 | 488.5 | +1.5 |
| midpoint of related_pin_transition | 0.0186 | 0.4119 | 55.2 | 54.5 | +0.8 |
| midpoint of related_pin_transition | 0.17907 | 0.4119 | 114.2 | 113.5 | +0.8 |
| midpoint of related_pin_transition | 0.30744 | 0.4119 | 153.8 | 153.0 | +0.8 |
| midpoint of related_pin_transition | 0.46791 | 0.4119 | 194.0 | 193.0 | +1.0 |
| midpoint of related_pin_transition | 0.51636 | 0.4119 | 204.8 | 203.5 | +1.2 |
| midpoint of related_pin_transition | 0.75093 | 0.4119 | 250.2 | 249.0 | +1.2 |
| midpoint of related_pin_transition | 1.0019 | 0.4119 | 291.2 | 290.0 | +1.2 |
| midpoint of related_pin_transition | 1.263 | 0.4119 | 328.5 | 327.0 | +1.5 |
| midpoint of related_pin_transition | 1.5037 | 0.4119 | 359.0 | 357.5 | +1.5 |
| midpoint of related_pin_transition | 2.0055 | 0.4119 | 414.0 | 412.5 | +1.5 |
| midpoint of related_pin_transition | 2.5074 | 0.4119 | 460.8 | 459.5 | +1.2 |
| midpoint of related_pin_transition | 0.0186 | 0.63365 | 39.2 | 39.0 | +0.2 |
| midpoint of related_pin_transition | 0.17907 | 0.63365 | 97.5 | 97.0 | +0.5 |
| midpoint of related_pin_transition | 0.30744 | 0.63365 | 135.7 | 135.5 | +0.2 |
| midpoint of related_pin_transition | 0.46791 | 0.63365 | 174.5 | 174.0 | +0.5 |
| midpoint of related_pin_transition | 0.51636 | 0.63365 | 184.7 | 184.0 | +0.7 |
| midpoint of related_pin_transition | 0.75093 | 0.63365 | 228.7 | 228.0 | +0.7 |
| midpoint of related_pin_transition | 1.0019 | 0.63365 | 268.0 | 267.5 | +0.5 |
| midpoint of related_pin_transition | 1.263 | 0.63365 | 304.0 | 303.0 | +1.0 |
| midpoint of related_pin_transition | 1.5037 | 0.63365 | 333.2 | 332.5 | +0.7 |
| midpoint of related_pin_transition | 2.0055 | 0.63365 | 386.5 | 386.0 | +0.5 |
| midpoint of related_pin_transition | 2.5074 | 0.63365 | 432.0 | 431.5 | +0.5 |
| midpoint of related_pin_transition | 0.0186 | 0.87641 | 24.8 | 24.5 | +0.3 |
| midpoint of related_pin_transition | 0.17907 | 0.87641 | 82.5 | 82.5 | +0.0 |
| midpoint of related_pin_transition | 0.30744 | 0.87641 | 120.3 | 120.0 | +0.3 |
| midpoint of related_pin_transition | 0.46791 | 0.87641 | 157.8 | 157.5 | +0.3 |
| midpoint of related_pin_transition | 0.51636 | 0.87641 | 167.8 | 167.5 | +0.3 |
| midpoint of related_pin_transition | 0.75093 | 0.87641 | 210.5 | 210.0 | +0.5 |
| midpoint of related_pin_transition | 1.0019 | 0.87641 | 248.5 | 248.0 | +0.5 |
| midpoint of related_pin_transition | 1.263 | 0.87641 | 283.5 | 283.0 | +0.5 |
| midpoint of related_pin_transition | 1.5037 | 0.87641 | 311.8 | 311.5 | +0.3 |
| midpoint of related_pin_transition | 2.0055 | 0.87641 | 363.8 | 363.0 | +0.8 |
| midpoint of related_pin_transition | 2.5074 | 0.87641 | 408.3 | 407.5 | +0.8 |
| midpoint of related_pin_transition | 0.0186 | 1.1324 | 12.0 | 11.5 | +0.5 |
| midpoint of related_pin_transition | 0.17907 | 1.1324 | 69.3 | 69.0 | +0.3 |
| midpoint of related_pin_transition | 0.30744 | 1.1324 | 106.5 | 106.0 | +0.5 |
| midpoint of related_pin_transition | 0.46791 | 1.1324 | 143.3 | 143.0 | +0.3 |
| midpoint of related_pin_transition | 0.51636 | 1.1324 | 153.0 | 152.5 | +0.5 |
| midpoint of related_pin_transition | 0.75093 | 1.1324 | 194.8 | 194.0 | +0.8 |
| midpoint of related_pin_transition | 1.0019 | 1.1324 | 232.0 | 231.5 | +0.5 |
| midpoint of related_pin_transition | 1.263 | 1.1324 | 266.0 | 265.5 | +0.5 |
| midpoint of related_pin_transition | 1.5037 | 1.1324 | 293.8 | 293.5 | +0.3 |
| midpoint of related_pin_transition | 2.0055 | 1.1324 | 344.5 | 344.0 | +0.5 |
| midpoint of related_pin_transition | 2.5074 | 1.1324 | 388.3 | 387.5 | +0.8 |
| midpoint of related_pin_transition | 0.0186 | 1.5088 | -3.8 | -4.5 | +0.8 |
| midpoint of related_pin_transition | 0.17907 | 1.5088 | 53.2 | 52.5 | +0.8 |
| midpoint of related_pin_transition | 0.30744 | 1.5088 | 90.0 | 89.5 | +0.5 |
| midpoint of related_pin_transition | 0.46791 | 1.5088 | 126.2 | 125.5 | +0.8 |
| midpoint of related_pin_transition | 0.51636 | 1.5088 | 135.5 | 135.0 | +0.5 |
| midpoint of related_pin_transition | 0.75093 | 1.5088 | 176.5 | 175.5 | +1.0 |
| midpoint of related_pin_transition | 1.0019 | 1.5088 | 213.0 | 212.0 | +1.0 |
| midpoint of related_pin_transition | 1.263 | 1.5088 | 246.0 | 245.0 | +1.0 |
| midpoint of related_pin_transition | 1.5037 | 1.5088 | 273.0 | 272.0 | +1.0 |
| midpoint of related_pin_transition | 2.0055 | 1.5088 | 322.5 | 321.5 | +1.0 |
| midpoint of related_pin_transition | 2.5074 | 1.5088 | 365.2 | 364.0 | +1.2 |
| midpoint of related_pin_transition | 0.0186 | 2.131 | -25.0 | -25.5 | +0.5 |
| midpoint of related_pin_transition | 0.17907 | 2.131 | 31.8 | 31.0 | +0.8 |
| midpoint of related_pin_transition | 0.30744 | 2.131 | 68.0 | 67.0 | +1.0 |
| midpoint of related_pin_transition | 0.46791 | 2.131 | 103.8 | 103.0 | +0.8 |
| midpoint of related_pin_transition | 0.51636 | 2.131 | 112.8 | 112.0 | +0.8 |
| midpoint of related_pin_transition | 0.75093 | 2.131 | 152.8 | 151.5 | +1.2 |
| midpoint of related_pin_transition | 1.0019 | 2.131 | 188.2 | 187.0 | +1.2 |
| midpoint of related_pin_transition | 1.263 | 2.131 | 220.5 | 219.5 | +1.0 |
| midpoint of related_pin_transition | 1.5037 | 2.131 | 246.8 | 246.0 | +0.8 |
| midpoint of related_pin_transition | 2.0055 | 2.131 | 295.0 | 294.0 | +1.0 |
| midpoint of related_pin_transition | 2.5074 | 2.131 | 336.8 | 335.5 | +1.2 |

Worst cell centre +1.6 ps at constrained_pin_transition 0.492135, related_pin_transition 0.1309285.
Worst midpoint of constrained_pin_transition -1.8 ps at constrained_pin_transition 1.7546, related_pin_transition 0.17907.
Worst midpoint of related_pin_transition +1.7 ps at constrained_pin_transition 1.0019, related_pin_transition 0.13093.

## DR-QF: hold_rising rise_constraint

### Scans

Along constrained_pin_transition, at related_pin_transition 0.0186, 0.51636, 2.5074:

| constrained_pin_transition | 0.0186 | 0.51636 | 2.5074 |
|---|---|---|---|
| 0.0186 | -42.3 | 0.6 | 65.7 |
| 0.050693 | -54.5 | -11.4 | 53.9 |
| 0.082787 | -66.5 | -23.1 | 42.4 |
| 0.11488 | -78.2 | -34.6 | 31.4 |
| 0.14697 | -88.3 | -45.5 | 20.7 |
| 0.17907 | -97.0 | -55.6 | 10.7 |
| 0.21116 | -104.6 | -65.0 | 1.2 |
| 0.24325 | -111.5 | -73.6 | -7.6 |
| 0.27535 | -117.8 | -81.6 | -15.9 |
| 0.30744 | -123.6 | -89.0 | -23.7 |
| 0.33953 | -128.9 | -96.0 | -31.0 |
| 0.37163 | -134.0 | -102.7 | -37.9 |
| 0.40372 | -138.8 | -109.0 | -44.4 |
| 0.43581 | -143.3 | -115.1 | -50.6 |
| 0.46791 | -147.5 | -121.0 | -56.6 |
| 0.5 | -151.6 | -126.6 | -62.3 |
| 0.51636 | -153.5 | -129.4 | -65.1 |
| 0.75093 | -177.8 | -164.8 | -101.1 |
| 1.0019 | -197.7 | -195.6 | -133.0 |
| 1.2528 | -213.7 | -221.6 | -160.4 |
| 1.263 | -214.3 | -222.6 | -161.4 |
| 1.5037 | -227.0 | -244.1 | -184.7 |
| 1.7546 | -238.3 | -263.9 | -206.6 |
| 2.0055 | -248.0 | -281.5 | -226.7 |
| 2.2565 | -256.4 | -297.2 | -245.1 |
| 2.5074 | -263.7 | -311.2 | -262.2 |

Along related_pin_transition, at constrained_pin_transition 0.0186, 0.51636, 2.5074:

| related_pin_transition | 0.0186 | 0.51636 | 2.5074 |
|---|---|---|---|
| 0.0186 | -42.3 | -153.5 | -263.7 |
| 0.050693 | -34.5 | -148.3 | -261.5 |
| 0.082787 | -29.0 | -146.3 | -262.7 |
| 0.11488 | -25.4 | -147.2 | -268.6 |
| 0.14697 | -22.4 | -147.0 | -274.9 |
| 0.17907 | -19.8 | -146.1 | -281.2 |
| 0.21116 | -17.3 | -144.5 | -286.5 |
| 0.24325 | -15.1 | -143.1 | -292.3 |
| 0.27535 | -13.0 | -141.4 | -297.2 |
| 0.30744 | -10.9 | -139.7 | -301.2 |
| 0.33953 | -9.0 | -138.2 | -304.8 |
| 0.37163 | -7.1 | -136.5 | -307.2 |
| 0.40372 | -5.3 | -134.9 | -308.9 |
| 0.43581 | -3.6 | -133.4 | -310.2 |
| 0.46791 | -1.9 | -131.8 | -310.8 |
| 0.5 | -0.3 | -130.2 | -311.2 |
| 0.51636 | 0.6 | -129.4 | -311.2 |
| 0.75093 | 11.4 | -119.0 | -307.8 |
| 1.0019 | 21.5 | -109.1 | -301.2 |
| 1.2528 | 30.5 | -100.2 | -294.0 |
| 1.263 | 30.9 | -99.9 | -293.7 |
| 1.5037 | 38.7 | -92.1 | -287.0 |
| 1.7546 | 46.2 | -84.7 | -280.3 |
| 2.0055 | 53.1 | -77.7 | -273.9 |
| 2.2565 | 59.6 | -71.2 | -267.9 |
| 2.5074 | 65.7 | -65.1 | -262.2 |

### Placement

Placed 13 x 13 within 1.5 ps.

| slew | points | above the scans | below the scans |
|---|---|---|---|
| constrained_pin_transition | 0.0186, 0.11488, 0.17907, 0.27535, 0.37163, 0.51636, 0.75093, 1.0019, 1.263, 1.5037, 1.7546, 2.0055, 2.5074 | 0.85 | 0.00 |
| related_pin_transition | 0.0186, 0.050693, 0.082787, 0.11488, 0.17907, 0.27535, 0.33953, 0.43581, 0.51636, 0.75093, 1.263, 1.7546, 2.5074 | 0.60 | 0.54 |

On the scans a cell lies at worst 1.45 ps off.

Placed per slew alone, each slew within 1.5 ps of its own scans, the grid would be 11 x 11 with a cell 2.40 ps off on the scans.

### Round 1, 13 x 13

constrained_pin_transition: 0.0186, 0.11488, 0.17907, 0.27535, 0.37163, 0.51636, 0.75093, 1.0019, 1.263, 1.5037, 1.7546, 2.0055, 2.5074

related_pin_transition: 0.0186, 0.050693, 0.082787, 0.11488, 0.17907, 0.27535, 0.33953, 0.43581, 0.51636, 0.75093, 1.263, 1.7546, 2.5074

Worst cell centre +1.9 ps at constrained_pin_transition 2.25645, related_pin_transition 0.38767.
Worst midpoint of constrained_pin_transition +1.2 ps at constrained_pin_transition 0.63365, related_pin_transition 0.11488.
Worst midpoint of related_pin_transition -1.2 ps at constrained_pin_transition 2.0055, related_pin_transition 0.06674.

0 of 144 centres and 0 of 312 midpoints on grid lines lie more than 2 ps from interpolation.

### Final grid, 13 x 13

| point | constrained_pin_transition | related_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|---|
| centre | 0.06674 | 0.0346465 | -56.1 | -56.0 | -0.1 |
| centre | 0.06674 | 0.06674 | -49.5 | -49.5 | +0.0 |
| centre | 0.06674 | 0.0988335 | -44.8 | -45.0 | +0.2 |
| centre | 0.06674 | 0.146975 | -40.0 | -40.0 | +0.0 |
| centre | 0.06674 | 0.22721 | -33.9 | -34.0 | +0.1 |
| centre | 0.06674 | 0.30744 | -28.5 | -28.5 | +0.0 |
| centre | 0.06674 | 0.38767 | -23.7 | -24.0 | +0.3 |
| centre | 0.06674 | 0.476085 | -18.9 | -19.0 | +0.1 |
| centre | 0.06674 | 0.633645 | -11.4 | -11.5 | +0.1 |
| centre | 0.06674 | 1.006965 | 3.8 | 4.0 | -0.2 |
| centre | 0.06674 | 1.5088 | 21.2 | 21.5 | -0.2 |
| centre | 0.06674 | 2.131 | 38.9 | 39.0 | -0.1 |
| centre | 0.146975 | 0.0346465 | -83.6 | -84.0 | +0.4 |
| centre | 0.146975 | 0.06674 | -77.1 | -77.5 | +0.4 |
| centre | 0.146975 | 0.0988335 | -72.6 | -73.0 | +0.4 |
| centre | 0.146975 | 0.146975 | -68.1 | -68.5 | +0.4 |
| centre | 0.146975 | 0.22721 | -62.0 | -62.0 | +0.0 |
| centre | 0.146975 | 0.30744 | -56.5 | -57.0 | +0.5 |
| centre | 0.146975 | 0.38767 | -51.8 | -52.0 | +0.2 |
| centre | 0.146975 | 0.476085 | -47.0 | -47.5 | +0.5 |
| centre | 0.146975 | 0.633645 | -39.5 | -39.5 | +0.0 |
| centre | 0.146975 | 1.006965 | -24.2 | -24.0 | -0.2 |
| centre | 0.146975 | 1.5088 | -6.6 | -6.5 | -0.1 |
| centre | 0.146975 | 2.131 | 11.3 | 11.5 | -0.2 |
| centre | 0.22721 | 0.0346465 | -103.9 | -104.5 | +0.6 |
| centre | 0.22721 | 0.06674 | -98.2 | -98.5 | +0.2 |
| centre | 0.22721 | 0.0988335 | -94.5 | -95.5 | +1.0 |
| centre | 0.22721 | 0.146975 | -90.6 | -91.5 | +0.9 |
| centre | 0.22721 | 0.22721 | -85.0 | -85.5 | +0.5 |
| centre | 0.22721 | 0.30744 | -79.8 | -80.5 | +0.8 |
| centre | 0.22721 | 0.38767 | -75.1 | -76.0 | +0.9 |
| centre | 0.22721 | 0.476085 | -70.5 | -71.0 | +0.5 |
| centre | 0.22721 | 0.633645 | -63.0 | -63.5 | +0.5 |
| centre | 0.22721 | 1.006965 | -47.8 | -48.0 | +0.2 |
| centre | 0.22721 | 1.5088 | -30.1 | -30.5 | +0.4 |
| centre | 0.22721 | 2.131 | -12.2 | -12.5 | +0.3 |
| centre | 0.32349 | 0.0346465 | -122.9 | -123.0 | +0.1 |
| centre | 0.32349 | 0.06674 | -118.2 | -118.5 | +0.2 |
| centre | 0.32349 | 0.0988335 | -115.6 | -116.0 | +0.4 |
| centre | 0.32349 | 0.146975 | -112.8 | -113.0 | +0.2 |
| centre | 0.32349 | 0.22721 | -107.8 | -108.0 | +0.2 |
| centre | 0.32349 | 0.30744 | -102.9 | -103.0 | +0.1 |
| centre | 0.32349 | 0.38767 | -98.5 | -99.0 | +0.5 |
| centre | 0.32349 | 0.476085 | -94.0 | -94.5 | +0.5 |
| centre | 0.32349 | 0.633645 | -86.6 | -87.0 | +0.4 |
| centre | 0.32349 | 1.006965 | -71.5 | -71.5 | +0.0 |
| centre | 0.32349 | 1.5088 | -54.1 | -54.5 | +0.4 |
| centre | 0.32349 | 2.131 | -36.5 | -36.5 | +0.0 |
| centre | 0.443995 | 0.0346465 | -141.0 | -141.5 | +0.5 |
| centre | 0.443995 | 0.06674 | -137.0 | -137.0 | +0.0 |
| centre | 0.443995 | 0.0988335 | -135.8 | -136.5 | +0.8 |
| centre | 0.443995 | 0.146975 | -134.6 | -135.5 | +0.9 |
| centre | 0.443995 | 0.22721 | -130.8 | -131.5 | +0.8 |
| centre | 0.443995 | 0.30744 | -126.4 | -127.0 | +0.6 |
| centre | 0.443995 | 0.38767 | -122.2 | -123.0 | +0.8 |
| centre | 0.443995 | 0.476085 | -117.8 | -118.5 | +0.7 |
| centre | 0.443995 | 0.633645 | -110.6 | -111.0 | +0.4 |
| centre | 0.443995 | 1.006965 | -95.8 | -96.0 | +0.2 |
| centre | 0.443995 | 1.5088 | -78.5 | -79.0 | +0.5 |
| centre | 0.443995 | 2.131 | -61.1 | -61.5 | +0.4 |
| centre | 0.633645 | 0.0346465 | -162.9 | -164.0 | +1.1 |
| centre | 0.633645 | 0.06674 | -159.4 | -159.5 | +0.1 |
| centre | 0.633645 | 0.0988335 | -159.4 | -160.5 | +1.1 |
| centre | 0.633645 | 0.146975 | -160.9 | -162.5 | +1.6 |
| centre | 0.633645 | 0.22721 | -159.8 | -161.0 | +1.2 |
| centre | 0.633645 | 0.30744 | -156.6 | -157.5 | +0.9 |
| centre | 0.633645 | 0.38767 | -152.9 | -154.0 | +1.1 |
| centre | 0.633645 | 0.476085 | -148.6 | -150.0 | +1.4 |
| centre | 0.633645 | 0.633645 | -141.8 | -142.5 | +0.8 |
| centre | 0.633645 | 1.006965 | -127.1 | -127.5 | +0.4 |
| centre | 0.633645 | 1.5088 | -110.0 | -110.5 | +0.5 |
| centre | 0.633645 | 2.131 | -92.8 | -93.0 | +0.2 |
| centre | 0.876415 | 0.0346465 | -185.1 | -186.0 | +0.9 |
| centre | 0.876415 | 0.06674 | -182.1 | -182.0 | -0.1 |
| centre | 0.876415 | 0.0988335 | -182.9 | -183.5 | +0.6 |
| centre | 0.876415 | 0.146975 | -186.9 | -188.5 | +1.6 |
| centre | 0.876415 | 0.22721 | -189.4 | -191.0 | +1.6 |
| centre | 0.876415 | 0.30744 | -188.2 | -189.0 | +0.8 |
| centre | 0.876415 | 0.38767 | -185.2 | -186.0 | +0.8 |
| centre | 0.876415 | 0.476085 | -181.6 | -182.5 | +0.9 |
| centre | 0.876415 | 0.633645 | -175.1 | -176.0 | +0.9 |
| centre | 0.876415 | 1.006965 | -160.8 | -161.0 | +0.2 |
| centre | 0.876415 | 1.5088 | -143.8 | -144.0 | +0.2 |
| centre | 0.876415 | 2.131 | -126.6 | -127.0 | +0.4 |
| centre | 1.13245 | 0.0346465 | -203.6 | -204.0 | +0.4 |
| centre | 1.13245 | 0.06674 | -201.1 | -200.5 | -0.6 |
| centre | 1.13245 | 0.0988335 | -202.4 | -202.5 | +0.1 |
| centre | 1.13245 | 0.146975 | -208.0 | -209.0 | +1.0 |
| centre | 1.13245 | 0.22721 | -213.8 | -215.5 | +1.8 |
| centre | 1.13245 | 0.30744 | -215.1 | -216.0 | +0.9 |
| centre | 1.13245 | 0.38767 | -213.2 | -214.0 | +0.8 |
| centre | 1.13245 | 0.476085 | -210.4 | -211.0 | +0.6 |
| centre | 1.13245 | 0.633645 | -204.4 | -205.0 | +0.6 |
| centre | 1.13245 | 1.006965 | -190.5 | -190.5 | +0.0 |
| centre | 1.13245 | 1.5088 | -173.8 | -174.0 | +0.2 |
| centre | 1.13245 | 2.131 | -156.6 | -156.5 | -0.1 |
| centre | 1.38335 | 0.0346465 | -218.5 | -219.0 | +0.5 |
| centre | 1.38335 | 0.06674 | -216.4 | -215.5 | -0.9 |
| centre | 1.38335 | 0.0988335 | -218.1 | -218.0 | -0.1 |
| centre | 1.38335 | 0.146975 | -224.8 | -225.0 | +0.2 |
| centre | 1.38335 | 0.22721 | -233.1 | -234.5 | +1.4 |
| centre | 1.38335 | 0.30744 | -237.1 | -237.5 | +0.4 |
| centre | 1.38335 | 0.38767 | -236.5 | -237.0 | +0.5 |
| centre | 1.38335 | 0.476085 | -234.4 | -235.0 | +0.6 |
| centre | 1.38335 | 0.633645 | -229.0 | -229.5 | +0.5 |
| centre | 1.38335 | 1.006965 | -215.9 | -216.0 | +0.1 |
| centre | 1.38335 | 1.5088 | -199.5 | -199.5 | +0.0 |
| centre | 1.38335 | 2.131 | -182.4 | -182.5 | +0.1 |
| centre | 1.62915 | 0.0346465 | -230.6 | -231.0 | +0.4 |
| centre | 1.62915 | 0.06674 | -228.9 | -228.0 | -0.9 |
| centre | 1.62915 | 0.0988335 | -231.1 | -231.0 | -0.1 |
| centre | 1.62915 | 0.146975 | -238.4 | -238.5 | +0.1 |
| centre | 1.62915 | 0.22721 | -248.8 | -250.0 | +1.3 |
| centre | 1.62915 | 0.30744 | -255.1 | -255.5 | +0.4 |
| centre | 1.62915 | 0.38767 | -256.0 | -256.5 | +0.5 |
| centre | 1.62915 | 0.476085 | -254.8 | -255.0 | +0.2 |
| centre | 1.62915 | 0.633645 | -250.1 | -250.5 | +0.4 |
| centre | 1.62915 | 1.006965 | -237.9 | -238.0 | +0.1 |
| centre | 1.62915 | 1.5088 | -221.9 | -222.0 | +0.1 |
| centre | 1.62915 | 2.131 | -205.0 | -205.0 | -0.0 |
| centre | 1.88005 | 0.0346465 | -241.4 | -241.5 | +0.1 |
| centre | 1.88005 | 0.06674 | -240.0 | -239.0 | -1.0 |
| centre | 1.88005 | 0.0988335 | -242.6 | -242.5 | -0.1 |
| centre | 1.88005 | 0.146975 | -250.4 | -250.5 | +0.1 |
| centre | 1.88005 | 0.22721 | -262.2 | -263.0 | +0.8 |
| centre | 1.88005 | 0.30744 | -270.6 | -271.0 | +0.4 |
| centre | 1.88005 | 0.38767 | -273.1 | -274.0 | +0.9 |
| centre | 1.88005 | 0.476085 | -273.1 | -273.5 | +0.4 |
| centre | 1.88005 | 0.633645 | -269.4 | -270.0 | +0.6 |
| centre | 1.88005 | 1.006965 | -258.0 | -258.0 | +0.0 |
| centre | 1.88005 | 1.5088 | -242.5 | -242.5 | +0.0 |
| centre | 1.88005 | 2.131 | -225.9 | -225.5 | -0.4 |
| centre | 2.25645 | 0.0346465 | -254.5 | -255.0 | +0.5 |
| centre | 2.25645 | 0.06674 | -253.6 | -253.0 | -0.6 |
| centre | 2.25645 | 0.0988335 | -256.8 | -257.0 | +0.2 |
| centre | 2.25645 | 0.146975 | -265.4 | -266.0 | +0.6 |
| centre | 2.25645 | 0.22721 | -278.8 | -279.5 | +0.8 |
| centre | 2.25645 | 0.30744 | -289.2 | -290.5 | +1.2 |
| centre | 2.25645 | 0.38767 | -294.1 | -296.0 | +1.9 |
| centre | 2.25645 | 0.476085 | -296.1 | -297.0 | +0.9 |
| centre | 2.25645 | 0.633645 | -293.9 | -295.0 | +1.1 |
| centre | 2.25645 | 1.006965 | -284.0 | -285.0 | +1.0 |
| centre | 2.25645 | 1.5088 | -269.5 | -270.0 | +0.5 |
| centre | 2.25645 | 2.131 | -253.4 | -253.5 | +0.1 |
| midpoint of constrained_pin_transition | 0.06674 | 0.0186 | -60.0 | -60.5 | +0.5 |
| midpoint of constrained_pin_transition | 0.06674 | 0.050693 | -52.2 | -52.5 | +0.3 |
| midpoint of constrained_pin_transition | 0.06674 | 0.082787 | -46.7 | -47.0 | +0.3 |
| midpoint of constrained_pin_transition | 0.06674 | 0.11488 | -42.8 | -43.0 | +0.2 |
| midpoint of constrained_pin_transition | 0.06674 | 0.17907 | -37.2 | -37.5 | +0.2 |
| midpoint of constrained_pin_transition | 0.06674 | 0.27535 | -30.5 | -30.5 | +0.0 |
| midpoint of constrained_pin_transition | 0.06674 | 0.33953 | -26.5 | -26.5 | +0.0 |
| midpoint of constrained_pin_transition | 0.06674 | 0.43581 | -21.0 | -21.5 | +0.5 |
| midpoint of constrained_pin_transition | 0.06674 | 0.51636 | -16.7 | -17.0 | +0.3 |
| midpoint of constrained_pin_transition | 0.06674 | 0.75093 | -6.0 | -6.0 | +0.0 |
| midpoint of constrained_pin_transition | 0.06674 | 1.263 | 13.5 | 13.5 | +0.0 |
| midpoint of constrained_pin_transition | 0.06674 | 1.7546 | 29.0 | 28.5 | +0.5 |
| midpoint of constrained_pin_transition | 0.06674 | 2.5074 | 48.8 | 48.5 | +0.2 |
| midpoint of constrained_pin_transition | 0.14697 | 0.0186 | -87.5 | -88.0 | +0.5 |
| midpoint of constrained_pin_transition | 0.14697 | 0.050693 | -79.7 | -80.5 | +0.8 |
| midpoint of constrained_pin_transition | 0.14697 | 0.082787 | -74.5 | -75.0 | +0.5 |
| midpoint of constrained_pin_transition | 0.14697 | 0.11488 | -70.7 | -71.5 | +0.8 |
| midpoint of constrained_pin_transition | 0.14697 | 0.17907 | -65.5 | -66.0 | +0.5 |
| midpoint of constrained_pin_transition | 0.14697 | 0.27535 | -58.5 | -59.0 | +0.5 |
| midpoint of constrained_pin_transition | 0.14697 | 0.33953 | -54.5 | -55.0 | +0.5 |
| midpoint of constrained_pin_transition | 0.14697 | 0.43581 | -49.0 | -49.5 | +0.5 |
| midpoint of constrained_pin_transition | 0.14697 | 0.51636 | -45.0 | -45.5 | +0.5 |
| midpoint of constrained_pin_transition | 0.14697 | 0.75093 | -34.0 | -34.5 | +0.5 |
| midpoint of constrained_pin_transition | 0.14697 | 1.263 | -14.5 | -14.5 | +0.0 |
| midpoint of constrained_pin_transition | 0.14697 | 1.7546 | 1.3 | 1.0 | +0.3 |
| midpoint of constrained_pin_transition | 0.14697 | 2.5074 | 21.3 | 21.0 | +0.3 |
| midpoint of constrained_pin_transition | 0.22721 | 0.0186 | -107.2 | -108.0 | +0.8 |
| midpoint of constrained_pin_transition | 0.22721 | 0.050693 | -100.5 | -101.5 | +1.0 |
| midpoint of constrained_pin_transition | 0.22721 | 0.082787 | -96.0 | -97.0 | +1.0 |
| midpoint of constrained_pin_transition | 0.22721 | 0.11488 | -93.0 | -94.0 | +1.0 |
| midpoint of constrained_pin_transition | 0.22721 | 0.17907 | -88.2 | -89.0 | +0.8 |
| midpoint of constrained_pin_transition | 0.22721 | 0.27535 | -81.8 | -82.5 | +0.8 |
| midpoint of constrained_pin_transition | 0.22721 | 0.33953 | -77.8 | -78.5 | +0.8 |
| midpoint of constrained_pin_transition | 0.22721 | 0.43581 | -72.5 | -73.5 | +1.0 |
| midpoint of constrained_pin_transition | 0.22721 | 0.51636 | -68.5 | -69.0 | +0.5 |
| midpoint of constrained_pin_transition | 0.22721 | 0.75093 | -57.5 | -58.5 | +1.0 |
| midpoint of constrained_pin_transition | 0.22721 | 1.263 | -38.0 | -38.5 | +0.5 |
| midpoint of constrained_pin_transition | 0.22721 | 1.7546 | -22.2 | -23.0 | +0.8 |
| midpoint of constrained_pin_transition | 0.22721 | 2.5074 | -2.3 | -3.0 | +0.7 |
| midpoint of constrained_pin_transition | 0.32349 | 0.0186 | -125.8 | -126.0 | +0.2 |
| midpoint of constrained_pin_transition | 0.32349 | 0.050693 | -120.0 | -120.5 | +0.5 |
| midpoint of constrained_pin_transition | 0.32349 | 0.082787 | -116.5 | -117.0 | +0.5 |
| midpoint of constrained_pin_transition | 0.32349 | 0.11488 | -114.8 | -115.0 | +0.2 |
| midpoint of constrained_pin_transition | 0.32349 | 0.17907 | -110.8 | -111.0 | +0.2 |
| midpoint of constrained_pin_transition | 0.32349 | 0.27535 | -104.8 | -105.0 | +0.2 |
| midpoint of constrained_pin_transition | 0.32349 | 0.33953 | -101.0 | -101.5 | +0.5 |
| midpoint of constrained_pin_transition | 0.32349 | 0.43581 | -96.0 | -96.5 | +0.5 |
| midpoint of constrained_pin_transition | 0.32349 | 0.51636 | -92.0 | -92.5 | +0.5 |
| midpoint of constrained_pin_transition | 0.32349 | 0.75093 | -81.2 | -81.5 | +0.2 |
| midpoint of constrained_pin_transition | 0.32349 | 1.263 | -61.8 | -62.5 | +0.8 |
| midpoint of constrained_pin_transition | 0.32349 | 1.7546 | -46.5 | -47.0 | +0.5 |
| midpoint of constrained_pin_transition | 0.32349 | 2.5074 | -26.5 | -27.0 | +0.5 |
| midpoint of constrained_pin_transition | 0.444 | 0.0186 | -143.8 | -144.0 | +0.2 |
| midpoint of constrained_pin_transition | 0.444 | 0.050693 | -138.3 | -139.0 | +0.7 |
| midpoint of constrained_pin_transition | 0.444 | 0.082787 | -135.8 | -136.5 | +0.7 |
| midpoint of constrained_pin_transition | 0.444 | 0.11488 | -135.8 | -136.5 | +0.7 |
| midpoint of constrained_pin_transition | 0.444 | 0.17907 | -133.5 | -134.0 | +0.5 |
| midpoint of constrained_pin_transition | 0.444 | 0.27535 | -128.0 | -129.0 | +1.0 |
| midpoint of constrained_pin_transition | 0.444 | 0.33953 | -124.8 | -125.5 | +0.7 |
| midpoint of constrained_pin_transition | 0.444 | 0.43581 | -119.8 | -120.5 | +0.7 |
| midpoint of constrained_pin_transition | 0.444 | 0.51636 | -115.8 | -116.5 | +0.7 |
| midpoint of constrained_pin_transition | 0.444 | 0.75093 | -105.5 | -106.0 | +0.5 |
| midpoint of constrained_pin_transition | 0.444 | 1.263 | -86.0 | -87.0 | +1.0 |
| midpoint of constrained_pin_transition | 0.444 | 1.7546 | -71.0 | -71.5 | +0.5 |
| midpoint of constrained_pin_transition | 0.444 | 2.5074 | -51.3 | -52.0 | +0.7 |
| midpoint of constrained_pin_transition | 0.63365 | 0.0186 | -165.5 | -166.5 | +1.0 |
| midpoint of constrained_pin_transition | 0.63365 | 0.050693 | -160.3 | -161.0 | +0.7 |
| midpoint of constrained_pin_transition | 0.63365 | 0.082787 | -158.5 | -159.5 | +1.0 |
| midpoint of constrained_pin_transition | 0.63365 | 0.11488 | -160.3 | -161.5 | +1.2 |
| midpoint of constrained_pin_transition | 0.63365 | 0.17907 | -161.5 | -162.5 | +1.0 |
| midpoint of constrained_pin_transition | 0.63365 | 0.27535 | -158.0 | -159.0 | +1.0 |
| midpoint of constrained_pin_transition | 0.63365 | 0.33953 | -155.3 | -156.5 | +1.2 |
| midpoint of constrained_pin_transition | 0.63365 | 0.43581 | -150.5 | -151.5 | +1.0 |
| midpoint of constrained_pin_transition | 0.63365 | 0.51636 | -146.8 | -148.0 | +1.2 |
| midpoint of constrained_pin_transition | 0.63365 | 0.75093 | -136.8 | -137.5 | +0.7 |
| midpoint of constrained_pin_transition | 0.63365 | 1.263 | -117.5 | -118.5 | +1.0 |
| midpoint of constrained_pin_transition | 0.63365 | 1.7546 | -102.5 | -103.5 | +1.0 |
| midpoint of constrained_pin_transition | 0.63365 | 2.5074 | -83.0 | -84.0 | +1.0 |
| midpoint of constrained_pin_transition | 0.87641 | 0.0186 | -187.5 | -188.0 | +0.5 |
| midpoint of constrained_pin_transition | 0.87641 | 0.050693 | -182.7 | -183.5 | +0.8 |
| midpoint of constrained_pin_transition | 0.87641 | 0.082787 | -181.5 | -182.0 | +0.5 |
| midpoint of constrained_pin_transition | 0.87641 | 0.11488 | -184.2 | -185.0 | +0.8 |
| midpoint of constrained_pin_transition | 0.87641 | 0.17907 | -189.5 | -190.5 | +1.0 |
| midpoint of constrained_pin_transition | 0.87641 | 0.27535 | -189.2 | -190.0 | +0.8 |
| midpoint of constrained_pin_transition | 0.87641 | 0.33953 | -187.2 | -188.0 | +0.8 |
| midpoint of constrained_pin_transition | 0.87641 | 0.43581 | -183.2 | -184.0 | +0.8 |
| midpoint of constrained_pin_transition | 0.87641 | 0.51636 | -180.0 | -180.5 | +0.5 |
| midpoint of constrained_pin_transition | 0.87641 | 0.75093 | -170.2 | -171.0 | +0.8 |
| midpoint of constrained_pin_transition | 0.87641 | 1.263 | -151.2 | -152.0 | +0.8 |
| midpoint of constrained_pin_transition | 0.87641 | 1.7546 | -136.2 | -137.0 | +0.8 |
| midpoint of constrained_pin_transition | 0.87641 | 2.5074 | -117.0 | -117.5 | +0.5 |
| midpoint of constrained_pin_transition | 1.1324 | 0.0186 | -205.7 | -206.0 | +0.3 |
| midpoint of constrained_pin_transition | 1.1324 | 0.050693 | -201.5 | -202.0 | +0.5 |
| midpoint of constrained_pin_transition | 1.1324 | 0.082787 | -200.7 | -201.0 | +0.3 |
| midpoint of constrained_pin_transition | 1.1324 | 0.11488 | -204.0 | -204.5 | +0.5 |
| midpoint of constrained_pin_transition | 1.1324 | 0.17907 | -212.0 | -212.5 | +0.5 |
| midpoint of constrained_pin_transition | 1.1324 | 0.27535 | -215.5 | -216.5 | +1.0 |
| midpoint of constrained_pin_transition | 1.1324 | 0.33953 | -214.7 | -215.5 | +0.8 |
| midpoint of constrained_pin_transition | 1.1324 | 0.43581 | -211.7 | -212.5 | +0.8 |
| midpoint of constrained_pin_transition | 1.1324 | 0.51636 | -209.0 | -209.5 | +0.5 |
| midpoint of constrained_pin_transition | 1.1324 | 0.75093 | -199.7 | -200.5 | +0.8 |
| midpoint of constrained_pin_transition | 1.1324 | 1.263 | -181.2 | -182.0 | +0.8 |
| midpoint of constrained_pin_transition | 1.1324 | 1.7546 | -166.2 | -167.0 | +0.8 |
| midpoint of constrained_pin_transition | 1.1324 | 2.5074 | -147.0 | -147.5 | +0.5 |
| midpoint of constrained_pin_transition | 1.3834 | 0.0186 | -220.5 | -220.5 | -0.0 |
| midpoint of constrained_pin_transition | 1.3834 | 0.050693 | -216.5 | -217.0 | +0.5 |
| midpoint of constrained_pin_transition | 1.3834 | 0.082787 | -216.3 | -216.5 | +0.2 |
| midpoint of constrained_pin_transition | 1.3834 | 0.11488 | -220.0 | -220.5 | +0.5 |
| midpoint of constrained_pin_transition | 1.3834 | 0.17907 | -229.5 | -229.5 | -0.0 |
| midpoint of constrained_pin_transition | 1.3834 | 0.27535 | -236.8 | -237.5 | +0.7 |
| midpoint of constrained_pin_transition | 1.3834 | 0.33953 | -237.5 | -238.0 | +0.5 |
| midpoint of constrained_pin_transition | 1.3834 | 0.43581 | -235.5 | -236.0 | +0.5 |
| midpoint of constrained_pin_transition | 1.3834 | 0.51636 | -233.3 | -233.5 | +0.2 |
| midpoint of constrained_pin_transition | 1.3834 | 0.75093 | -224.8 | -225.0 | +0.2 |
| midpoint of constrained_pin_transition | 1.3834 | 1.263 | -207.0 | -207.5 | +0.5 |
| midpoint of constrained_pin_transition | 1.3834 | 1.7546 | -192.0 | -192.5 | +0.5 |
| midpoint of constrained_pin_transition | 1.3834 | 2.5074 | -172.8 | -173.0 | +0.2 |
| midpoint of constrained_pin_transition | 1.6292 | 0.0186 | -232.5 | -232.5 | -0.0 |
| midpoint of constrained_pin_transition | 1.6292 | 0.050693 | -228.8 | -229.0 | +0.2 |
| midpoint of constrained_pin_transition | 1.6292 | 0.082787 | -229.0 | -229.0 | -0.0 |
| midpoint of constrained_pin_transition | 1.6292 | 0.11488 | -233.3 | -233.5 | +0.2 |
| midpoint of constrained_pin_transition | 1.6292 | 0.17907 | -243.5 | -244.0 | +0.5 |
| midpoint of constrained_pin_transition | 1.6292 | 0.27535 | -254.0 | -254.5 | +0.5 |
| midpoint of constrained_pin_transition | 1.6292 | 0.33953 | -256.3 | -256.5 | +0.2 |
| midpoint of constrained_pin_transition | 1.6292 | 0.43581 | -255.8 | -256.0 | +0.2 |
| midpoint of constrained_pin_transition | 1.6292 | 0.51636 | -253.8 | -254.0 | +0.2 |
| midpoint of constrained_pin_transition | 1.6292 | 0.75093 | -246.5 | -246.5 | -0.0 |
| midpoint of constrained_pin_transition | 1.6292 | 1.263 | -229.3 | -229.5 | +0.2 |
| midpoint of constrained_pin_transition | 1.6292 | 1.7546 | -214.5 | -215.0 | +0.5 |
| midpoint of constrained_pin_transition | 1.6292 | 2.5074 | -195.5 | -195.5 | -0.0 |
| midpoint of constrained_pin_transition | 1.88 | 0.0186 | -243.0 | -243.0 | +0.0 |
| midpoint of constrained_pin_transition | 1.88 | 0.050693 | -239.7 | -240.0 | +0.3 |
| midpoint of constrained_pin_transition | 1.88 | 0.082787 | -240.2 | -240.0 | -0.2 |
| midpoint of constrained_pin_transition | 1.88 | 0.11488 | -245.0 | -245.0 | +0.0 |
| midpoint of constrained_pin_transition | 1.88 | 0.17907 | -255.7 | -256.0 | +0.3 |
| midpoint of constrained_pin_transition | 1.88 | 0.27535 | -268.7 | -269.0 | +0.3 |
| midpoint of constrained_pin_transition | 1.88 | 0.33953 | -272.5 | -273.0 | +0.5 |
| midpoint of constrained_pin_transition | 1.88 | 0.43581 | -273.7 | -274.0 | +0.3 |
| midpoint of constrained_pin_transition | 1.88 | 0.51636 | -272.5 | -272.5 | +0.0 |
| midpoint of constrained_pin_transition | 1.88 | 0.75093 | -266.2 | -266.5 | +0.3 |
| midpoint of constrained_pin_transition | 1.88 | 1.263 | -249.7 | -250.0 | +0.3 |
| midpoint of constrained_pin_transition | 1.88 | 1.7546 | -235.2 | -235.5 | +0.3 |
| midpoint of constrained_pin_transition | 1.88 | 2.5074 | -216.5 | -216.5 | +0.0 |
| midpoint of constrained_pin_transition | 2.2565 | 0.0186 | -255.8 | -256.0 | +0.2 |
| midpoint of constrained_pin_transition | 2.2565 | 0.050693 | -253.3 | -253.5 | +0.2 |
| midpoint of constrained_pin_transition | 2.2565 | 0.082787 | -254.0 | -254.5 | +0.5 |
| midpoint of constrained_pin_transition | 2.2565 | 0.11488 | -259.5 | -260.0 | +0.5 |
| midpoint of constrained_pin_transition | 2.2565 | 0.17907 | -271.3 | -272.0 | +0.7 |
| midpoint of constrained_pin_transition | 2.2565 | 0.27535 | -286.3 | -287.0 | +0.7 |
| midpoint of constrained_pin_transition | 2.2565 | 0.33953 | -292.3 | -293.5 | +1.2 |
| midpoint of constrained_pin_transition | 2.2565 | 0.43581 | -296.0 | -297.0 | +1.0 |
| midpoint of constrained_pin_transition | 2.2565 | 0.51636 | -296.3 | -297.0 | +0.7 |
| midpoint of constrained_pin_transition | 2.2565 | 0.75093 | -291.5 | -292.5 | +1.0 |
| midpoint of constrained_pin_transition | 2.2565 | 1.263 | -276.5 | -277.0 | +0.5 |
| midpoint of constrained_pin_transition | 2.2565 | 1.7546 | -262.5 | -263.5 | +1.0 |
| midpoint of constrained_pin_transition | 2.2565 | 2.5074 | -244.3 | -245.0 | +0.7 |
| midpoint of related_pin_transition | 0.0186 | 0.034646 | -38.3 | -38.0 | -0.3 |
| midpoint of related_pin_transition | 0.11488 | 0.034646 | -74.0 | -74.0 | -0.0 |
| midpoint of related_pin_transition | 0.17907 | 0.034646 | -93.3 | -93.0 | -0.3 |
| midpoint of related_pin_transition | 0.27535 | 0.034646 | -114.5 | -114.5 | -0.0 |
| midpoint of related_pin_transition | 0.37163 | 0.034646 | -131.3 | -131.0 | -0.3 |
| midpoint of related_pin_transition | 0.51636 | 0.034646 | -150.8 | -150.5 | -0.3 |
| midpoint of related_pin_transition | 0.75093 | 0.034646 | -175.0 | -175.0 | -0.0 |
| midpoint of related_pin_transition | 1.0019 | 0.034646 | -195.3 | -195.5 | +0.2 |
| midpoint of related_pin_transition | 1.263 | 0.034646 | -212.0 | -212.0 | -0.0 |
| midpoint of related_pin_transition | 1.5037 | 0.034646 | -225.0 | -225.0 | -0.0 |
| midpoint of related_pin_transition | 1.7546 | 0.034646 | -236.3 | -236.5 | +0.2 |
| midpoint of related_pin_transition | 2.0055 | 0.034646 | -246.5 | -246.5 | -0.0 |
| midpoint of related_pin_transition | 2.5074 | 0.034646 | -262.5 | -262.5 | -0.0 |
| midpoint of related_pin_transition | 0.0186 | 0.06674 | -31.8 | -31.0 | -0.7 |
| midpoint of related_pin_transition | 0.11488 | 0.06674 | -67.2 | -67.0 | -0.2 |
| midpoint of related_pin_transition | 0.17907 | 0.06674 | -87.0 | -86.5 | -0.5 |
| midpoint of related_pin_transition | 0.27535 | 0.06674 | -109.5 | -109.0 | -0.5 |
| midpoint of related_pin_transition | 0.37163 | 0.06674 | -127.0 | -126.5 | -0.5 |
| midpoint of related_pin_transition | 0.51636 | 0.06674 | -147.0 | -146.5 | -0.5 |
| midpoint of related_pin_transition | 0.75093 | 0.06674 | -171.8 | -171.0 | -0.8 |
| midpoint of related_pin_transition | 1.0019 | 0.06674 | -192.5 | -191.5 | -1.0 |
| midpoint of related_pin_transition | 1.263 | 0.06674 | -209.8 | -209.0 | -0.8 |
| midpoint of related_pin_transition | 1.5037 | 0.06674 | -223.0 | -222.0 | -1.0 |
| midpoint of related_pin_transition | 1.7546 | 0.06674 | -234.8 | -234.0 | -0.8 |
| midpoint of related_pin_transition | 2.0055 | 0.06674 | -245.2 | -244.0 | -1.2 |
| midpoint of related_pin_transition | 2.5074 | 0.06674 | -262.0 | -261.0 | -1.0 |
| midpoint of related_pin_transition | 0.0186 | 0.098833 | -27.0 | -27.0 | -0.0 |
| midpoint of related_pin_transition | 0.11488 | 0.098833 | -62.5 | -62.5 | -0.0 |
| midpoint of related_pin_transition | 0.17907 | 0.098833 | -82.8 | -83.0 | +0.2 |
| midpoint of related_pin_transition | 0.27535 | 0.098833 | -106.3 | -106.5 | +0.2 |
| midpoint of related_pin_transition | 0.37163 | 0.098833 | -125.0 | -125.0 | -0.0 |
| midpoint of related_pin_transition | 0.51636 | 0.098833 | -146.5 | -146.5 | +0.0 |
| midpoint of related_pin_transition | 0.75093 | 0.098833 | -172.2 | -172.5 | +0.3 |
| midpoint of related_pin_transition | 1.0019 | 0.098833 | -193.5 | -193.5 | +0.0 |
| midpoint of related_pin_transition | 1.263 | 0.098833 | -211.2 | -211.0 | -0.2 |
| midpoint of related_pin_transition | 1.5037 | 0.098833 | -225.0 | -224.5 | -0.5 |
| midpoint of related_pin_transition | 1.7546 | 0.098833 | -237.2 | -237.0 | -0.2 |
| midpoint of related_pin_transition | 2.0055 | 0.098833 | -248.0 | -247.5 | -0.5 |
| midpoint of related_pin_transition | 2.5074 | 0.098833 | -265.5 | -265.5 | +0.0 |
| midpoint of related_pin_transition | 0.0186 | 0.14697 | -22.3 | -22.0 | -0.3 |
| midpoint of related_pin_transition | 0.11488 | 0.14697 | -57.8 | -57.5 | -0.3 |
| midpoint of related_pin_transition | 0.17907 | 0.14697 | -78.5 | -78.5 | -0.0 |
| midpoint of related_pin_transition | 0.27535 | 0.14697 | -102.8 | -103.0 | +0.2 |
| midpoint of related_pin_transition | 0.37163 | 0.14697 | -122.8 | -122.5 | -0.3 |
| midpoint of related_pin_transition | 0.51636 | 0.14697 | -146.5 | -147.0 | +0.5 |
| midpoint of related_pin_transition | 0.75093 | 0.14697 | -175.2 | -176.0 | +0.8 |
| midpoint of related_pin_transition | 1.0019 | 0.14697 | -198.5 | -199.0 | +0.5 |
| midpoint of related_pin_transition | 1.263 | 0.14697 | -217.5 | -217.5 | +0.0 |
| midpoint of related_pin_transition | 1.5037 | 0.14697 | -232.0 | -232.0 | +0.0 |
| midpoint of related_pin_transition | 1.7546 | 0.14697 | -244.7 | -245.0 | +0.3 |
| midpoint of related_pin_transition | 2.0055 | 0.14697 | -256.0 | -256.0 | +0.0 |
| midpoint of related_pin_transition | 2.5074 | 0.14697 | -274.7 | -274.5 | -0.2 |
| midpoint of related_pin_transition | 0.0186 | 0.22721 | -16.2 | -16.0 | -0.2 |
| midpoint of related_pin_transition | 0.11488 | 0.22721 | -51.5 | -51.5 | +0.0 |
| midpoint of related_pin_transition | 0.17907 | 0.22721 | -72.5 | -72.0 | -0.5 |
| midpoint of related_pin_transition | 0.27535 | 0.22721 | -97.5 | -97.5 | +0.0 |
| midpoint of related_pin_transition | 0.37163 | 0.22721 | -118.0 | -118.0 | +0.0 |
| midpoint of related_pin_transition | 0.51636 | 0.22721 | -143.5 | -143.5 | +0.0 |
| midpoint of related_pin_transition | 0.75093 | 0.22721 | -176.0 | -176.5 | +0.5 |
| midpoint of related_pin_transition | 1.0019 | 0.22721 | -202.8 | -203.5 | +0.8 |
| midpoint of related_pin_transition | 1.263 | 0.22721 | -224.8 | -226.0 | +1.2 |
| midpoint of related_pin_transition | 1.5037 | 0.22721 | -241.5 | -242.5 | +1.0 |
| midpoint of related_pin_transition | 1.7546 | 0.22721 | -256.0 | -257.0 | +1.0 |
| midpoint of related_pin_transition | 2.0055 | 0.22721 | -268.5 | -269.0 | +0.5 |
| midpoint of related_pin_transition | 2.5074 | 0.22721 | -289.0 | -289.0 | +0.0 |
| midpoint of related_pin_transition | 0.0186 | 0.30744 | -11.0 | -10.5 | -0.5 |
| midpoint of related_pin_transition | 0.11488 | 0.30744 | -46.0 | -46.0 | +0.0 |
| midpoint of related_pin_transition | 0.17907 | 0.30744 | -67.0 | -67.0 | +0.0 |
| midpoint of related_pin_transition | 0.27535 | 0.30744 | -92.5 | -92.5 | +0.0 |
| midpoint of related_pin_transition | 0.37163 | 0.30744 | -113.2 | -113.5 | +0.2 |
| midpoint of related_pin_transition | 0.51636 | 0.30744 | -139.5 | -139.5 | +0.0 |
| midpoint of related_pin_transition | 0.75093 | 0.30744 | -173.8 | -173.5 | -0.2 |
| midpoint of related_pin_transition | 1.0019 | 0.30744 | -202.8 | -203.0 | +0.2 |
| midpoint of related_pin_transition | 1.263 | 0.30744 | -227.5 | -228.0 | +0.5 |
| midpoint of related_pin_transition | 1.5037 | 0.30744 | -246.8 | -247.0 | +0.2 |
| midpoint of related_pin_transition | 1.7546 | 0.30744 | -263.5 | -264.0 | +0.5 |
| midpoint of related_pin_transition | 2.0055 | 0.30744 | -277.8 | -278.0 | +0.2 |
| midpoint of related_pin_transition | 2.5074 | 0.30744 | -300.8 | -301.0 | +0.2 |
| midpoint of related_pin_transition | 0.0186 | 0.38767 | -6.2 | -6.0 | -0.2 |
| midpoint of related_pin_transition | 0.11488 | 0.38767 | -41.2 | -41.0 | -0.2 |
| midpoint of related_pin_transition | 0.17907 | 0.38767 | -62.2 | -62.5 | +0.3 |
| midpoint of related_pin_transition | 0.27535 | 0.38767 | -88.0 | -88.0 | +0.0 |
| midpoint of related_pin_transition | 0.37163 | 0.38767 | -109.0 | -109.0 | +0.0 |
| midpoint of related_pin_transition | 0.51636 | 0.38767 | -135.5 | -135.5 | +0.0 |
| midpoint of related_pin_transition | 0.75093 | 0.38767 | -170.2 | -170.5 | +0.2 |
| midpoint of related_pin_transition | 1.0019 | 0.38767 | -200.2 | -200.5 | +0.2 |
| midpoint of related_pin_transition | 1.263 | 0.38767 | -226.2 | -226.5 | +0.2 |
| midpoint of related_pin_transition | 1.5037 | 0.38767 | -246.8 | -247.0 | +0.2 |
| midpoint of related_pin_transition | 1.7546 | 0.38767 | -265.2 | -265.5 | +0.2 |
| midpoint of related_pin_transition | 2.0055 | 0.38767 | -281.0 | -281.5 | +0.5 |
| midpoint of related_pin_transition | 2.5074 | 0.38767 | -307.2 | -308.0 | +0.8 |
| midpoint of related_pin_transition | 0.0186 | 0.47608 | -1.3 | -1.5 | +0.2 |
| midpoint of related_pin_transition | 0.11488 | 0.47608 | -36.5 | -36.5 | -0.0 |
| midpoint of related_pin_transition | 0.17907 | 0.47608 | -57.5 | -57.5 | -0.0 |
| midpoint of related_pin_transition | 0.27535 | 0.47608 | -83.5 | -83.5 | -0.0 |
| midpoint of related_pin_transition | 0.37163 | 0.47608 | -104.5 | -104.5 | -0.0 |
| midpoint of related_pin_transition | 0.51636 | 0.47608 | -131.0 | -131.0 | -0.0 |
| midpoint of related_pin_transition | 0.75093 | 0.47608 | -166.3 | -166.5 | +0.2 |
| midpoint of related_pin_transition | 1.0019 | 0.47608 | -197.0 | -197.0 | -0.0 |
| midpoint of related_pin_transition | 1.263 | 0.47608 | -223.8 | -224.0 | +0.2 |
| midpoint of related_pin_transition | 1.5037 | 0.47608 | -245.0 | -245.0 | -0.0 |
| midpoint of related_pin_transition | 1.7546 | 0.47608 | -264.5 | -264.5 | -0.0 |
| midpoint of related_pin_transition | 2.0055 | 0.47608 | -281.8 | -282.0 | +0.2 |
| midpoint of related_pin_transition | 2.5074 | 0.47608 | -310.5 | -311.0 | +0.5 |
| midpoint of related_pin_transition | 0.0186 | 0.63365 | 6.3 | 6.5 | -0.2 |
| midpoint of related_pin_transition | 0.11488 | 0.63365 | -29.0 | -28.5 | -0.5 |
| midpoint of related_pin_transition | 0.17907 | 0.63365 | -50.0 | -49.5 | -0.5 |
| midpoint of related_pin_transition | 0.27535 | 0.63365 | -76.0 | -76.0 | +0.0 |
| midpoint of related_pin_transition | 0.37163 | 0.63365 | -97.2 | -97.0 | -0.2 |
| midpoint of related_pin_transition | 0.51636 | 0.63365 | -124.0 | -124.0 | +0.0 |
| midpoint of related_pin_transition | 0.75093 | 0.63365 | -159.5 | -159.5 | +0.0 |
| midpoint of related_pin_transition | 1.0019 | 0.63365 | -190.7 | -190.5 | -0.2 |
| midpoint of related_pin_transition | 1.263 | 0.63365 | -218.0 | -218.0 | +0.0 |
| midpoint of related_pin_transition | 1.5037 | 0.63365 | -240.0 | -240.0 | +0.0 |
| midpoint of related_pin_transition | 1.7546 | 0.63365 | -260.2 | -260.5 | +0.3 |
| midpoint of related_pin_transition | 2.0055 | 0.63365 | -278.5 | -278.5 | +0.0 |
| midpoint of related_pin_transition | 2.5074 | 0.63365 | -309.2 | -310.0 | +0.8 |
| midpoint of related_pin_transition | 0.0186 | 1.007 | 21.3 | 22.0 | -0.7 |
| midpoint of related_pin_transition | 0.11488 | 1.007 | -13.7 | -13.0 | -0.7 |
| midpoint of related_pin_transition | 0.17907 | 1.007 | -34.7 | -34.0 | -0.7 |
| midpoint of related_pin_transition | 0.27535 | 1.007 | -60.7 | -60.5 | -0.2 |
| midpoint of related_pin_transition | 0.37163 | 1.007 | -82.2 | -82.0 | -0.2 |
| midpoint of related_pin_transition | 0.51636 | 1.007 | -109.2 | -108.5 | -0.7 |
| midpoint of related_pin_transition | 0.75093 | 1.007 | -145.0 | -144.5 | -0.5 |
| midpoint of related_pin_transition | 1.0019 | 1.007 | -176.5 | -176.0 | -0.5 |
| midpoint of related_pin_transition | 1.263 | 1.007 | -204.5 | -204.0 | -0.5 |
| midpoint of related_pin_transition | 1.5037 | 1.007 | -227.2 | -227.0 | -0.2 |
| midpoint of related_pin_transition | 1.7546 | 1.007 | -248.5 | -248.0 | -0.5 |
| midpoint of related_pin_transition | 2.0055 | 1.007 | -267.5 | -267.5 | +0.0 |
| midpoint of related_pin_transition | 2.5074 | 1.007 | -300.5 | -301.0 | +0.5 |
| midpoint of related_pin_transition | 0.0186 | 1.5088 | 38.8 | 39.0 | -0.2 |
| midpoint of related_pin_transition | 0.11488 | 1.5088 | 3.8 | 4.5 | -0.8 |
| midpoint of related_pin_transition | 0.17907 | 1.5088 | -17.0 | -16.5 | -0.5 |
| midpoint of related_pin_transition | 0.27535 | 1.5088 | -43.2 | -43.0 | -0.2 |
| midpoint of related_pin_transition | 0.37163 | 1.5088 | -65.0 | -65.0 | +0.0 |
| midpoint of related_pin_transition | 0.51636 | 1.5088 | -92.0 | -92.0 | +0.0 |
| midpoint of related_pin_transition | 0.75093 | 1.5088 | -128.0 | -127.5 | -0.5 |
| midpoint of related_pin_transition | 1.0019 | 1.5088 | -159.5 | -159.5 | +0.0 |
| midpoint of related_pin_transition | 1.263 | 1.5088 | -188.0 | -187.5 | -0.5 |
| midpoint of related_pin_transition | 1.5037 | 1.5088 | -211.0 | -210.5 | -0.5 |
| midpoint of related_pin_transition | 1.7546 | 1.5088 | -232.8 | -232.5 | -0.2 |
| midpoint of related_pin_transition | 2.0055 | 1.5088 | -252.2 | -252.0 | -0.2 |
| midpoint of related_pin_transition | 2.5074 | 1.5088 | -286.8 | -286.5 | -0.2 |
| midpoint of related_pin_transition | 0.0186 | 2.131 | 56.2 | 56.5 | -0.3 |
| midpoint of related_pin_transition | 0.11488 | 2.131 | 21.5 | 22.0 | -0.5 |
| midpoint of related_pin_transition | 0.17907 | 2.131 | 1.0 | 1.5 | -0.5 |
| midpoint of related_pin_transition | 0.27535 | 2.131 | -25.5 | -25.0 | -0.5 |
| midpoint of related_pin_transition | 0.37163 | 2.131 | -47.5 | -47.0 | -0.5 |
| midpoint of related_pin_transition | 0.51636 | 2.131 | -74.8 | -74.0 | -0.8 |
| midpoint of related_pin_transition | 0.75093 | 2.131 | -110.8 | -110.0 | -0.8 |
| midpoint of related_pin_transition | 1.0019 | 2.131 | -142.5 | -142.0 | -0.5 |
| midpoint of related_pin_transition | 1.263 | 2.131 | -170.8 | -170.5 | -0.2 |
| midpoint of related_pin_transition | 1.5037 | 2.131 | -194.0 | -193.5 | -0.5 |
| midpoint of related_pin_transition | 1.7546 | 2.131 | -216.0 | -215.5 | -0.5 |
| midpoint of related_pin_transition | 2.0055 | 2.131 | -235.8 | -235.5 | -0.2 |
| midpoint of related_pin_transition | 2.5074 | 2.131 | -271.0 | -270.5 | -0.5 |

Worst cell centre +1.9 ps at constrained_pin_transition 2.25645, related_pin_transition 0.38767.
Worst midpoint of constrained_pin_transition +1.2 ps at constrained_pin_transition 0.63365, related_pin_transition 0.11488.
Worst midpoint of related_pin_transition -1.2 ps at constrained_pin_transition 2.0055, related_pin_transition 0.06674.

## DF-QF: setup_rising fall_constraint

### Scans

Along constrained_pin_transition, at related_pin_transition 0.0186, 0.51636, 2.5074:

| constrained_pin_transition | 0.0186 | 0.51636 | 2.5074 |
|---|---|---|---|
| 0.0186 | 119.4 | -7.1 | -167.6 |
| 0.050693 | 133.1 | 6.6 | -154.1 |
| 0.082787 | 146.9 | 20.4 | -140.6 |
| 0.11488 | 160.5 | 34.1 | -127.4 |
| 0.14697 | 174.0 | 47.5 | -114.7 |
| 0.17907 | 187.0 | 60.5 | -102.5 |
| 0.21116 | 199.6 | 73.0 | -90.7 |
| 0.24325 | 211.7 | 85.1 | -79.2 |
| 0.27535 | 223.3 | 96.8 | -67.9 |
| 0.30744 | 234.5 | 108.3 | -56.9 |
| 0.33953 | 245.4 | 119.4 | -46.3 |
| 0.37163 | 255.8 | 130.0 | -36.0 |
| 0.40372 | 265.8 | 140.1 | -26.1 |
| 0.43581 | 275.4 | 149.8 | -16.6 |
| 0.46791 | 284.5 | 159.2 | -7.4 |
| 0.5 | 293.5 | 168.3 | 1.5 |
| 0.51636 | 297.9 | 172.8 | 6.0 |
| 0.75093 | 354.8 | 230.8 | 63.7 |
| 1.0019 | 406.0 | 282.8 | 116.3 |
| 1.2528 | 450.9 | 327.8 | 162.5 |
| 1.263 | 452.6 | 329.5 | 164.2 |
| 1.5037 | 491.1 | 367.8 | 203.9 |
| 1.7546 | 528.0 | 404.1 | 241.8 |
| 2.0055 | 562.3 | 437.5 | 276.7 |
| 2.2565 | 594.5 | 468.6 | 309.3 |
| 2.5074 | 624.9 | 497.6 | 339.9 |

Along related_pin_transition, at constrained_pin_transition 0.0186, 0.51636, 2.5074:

| related_pin_transition | 0.0186 | 0.51636 | 2.5074 |
|---|---|---|---|
| 0.0186 | 119.4 | 297.9 | 624.9 |
| 0.050693 | 104.3 | 283.1 | 608.7 |
| 0.082787 | 89.7 | 269.3 | 593.8 |
| 0.11488 | 77.4 | 257.4 | 580.6 |
| 0.14697 | 66.9 | 247.1 | 569.4 |
| 0.17907 | 57.7 | 238.1 | 559.8 |
| 0.21116 | 49.4 | 229.9 | 551.4 |
| 0.24325 | 41.7 | 222.3 | 543.8 |
| 0.27535 | 34.7 | 215.3 | 536.9 |
| 0.30744 | 28.1 | 208.7 | 530.6 |
| 0.33953 | 21.8 | 202.4 | 524.7 |
| 0.37163 | 16.0 | 196.5 | 519.2 |
| 0.40372 | 10.4 | 190.9 | 514.0 |
| 0.43581 | 5.1 | 185.5 | 509.1 |
| 0.46791 | 0.1 | 180.3 | 504.4 |
| 0.5 | -4.7 | 175.3 | 499.8 |
| 0.51636 | -7.1 | 172.8 | 497.6 |
| 0.75093 | -37.2 | 141.6 | 469.2 |
| 1.0019 | -63.5 | 114.2 | 444.0 |
| 1.2528 | -85.9 | 91.0 | 422.2 |
| 1.263 | -86.7 | 90.1 | 421.3 |
| 1.5037 | -105.5 | 70.6 | 402.7 |
| 1.7546 | -123.1 | 52.3 | 385.1 |
| 2.0055 | -139.1 | 35.6 | 369.0 |
| 2.2565 | -153.9 | 20.2 | 353.9 |
| 2.5074 | -167.6 | 6.0 | 339.9 |

### Placement

Placed 10 x 12 within 1.5 ps.

| slew | points | above the scans | below the scans |
|---|---|---|---|
| constrained_pin_transition | 0.0186, 0.17907, 0.33953, 0.51636, 0.75093, 1.0019, 1.263, 1.5037, 2.0055, 2.5074 | 0.00 | 1.50 |
| related_pin_transition | 0.0186, 0.082787, 0.14697, 0.24325, 0.37163, 0.51636, 0.75093, 1.0019, 1.2528, 1.263, 1.7546, 2.5074 | 1.27 | 0.00 |

On the scans a cell lies at worst 1.50 ps off.

Placed per slew alone, each slew within 1.5 ps of its own scans, the grid would be 10 x 11 with a cell 1.51 ps off on the scans.

### Round 1, 10 x 12

constrained_pin_transition: 0.0186, 0.17907, 0.33953, 0.51636, 0.75093, 1.0019, 1.263, 1.5037, 2.0055, 2.5074

related_pin_transition: 0.0186, 0.082787, 0.14697, 0.24325, 0.37163, 0.51636, 0.75093, 1.0019, 1.2528, 1.263, 1.7546, 2.5074

Worst cell centre -1.8 ps at constrained_pin_transition 1.7546, related_pin_transition 1.2579.
Worst midpoint of constrained_pin_transition -1.8 ps at constrained_pin_transition 1.7546, related_pin_transition 0.51636.
Worst midpoint of related_pin_transition +1.5 ps at constrained_pin_transition 2.0055, related_pin_transition 2.131.

0 of 99 centres and 0 of 218 midpoints on grid lines lie more than 2 ps from interpolation.

### Final grid, 10 x 12

| point | constrained_pin_transition | related_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|---|
| centre | 0.098835 | 0.0506935 | 138.6 | 139.0 | -0.4 |
| centre | 0.098835 | 0.1148785 | 112.5 | 112.0 | +0.5 |
| centre | 0.098835 | 0.19511 | 88.5 | 88.0 | +0.5 |
| centre | 0.098835 | 0.30744 | 63.1 | 63.0 | +0.1 |
| centre | 0.098835 | 0.443995 | 38.5 | 38.5 | +0.0 |
| centre | 0.098835 | 0.633645 | 11.6 | 11.5 | +0.1 |
| centre | 0.098835 | 0.876415 | -16.9 | -16.5 | -0.4 |
| centre | 0.098835 | 1.12735 | -41.4 | -41.0 | -0.4 |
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
| centre | 0.876415 | 1.5088 | 155.7 | 156.0 | -0.3 |
| centre | 0.876415 | 2.131 | 113.5 | 113.0 | +0.5 |
| centre | 1.13245 | 0.0506935 | 415.0 | 415.0 | +0.0 |
| centre | 1.13245 | 0.1148785 | 389.5 | 389.5 | +0.0 |
| centre | 1.13245 | 0.19511 | 366.2 | 366.0 | +0.2 |
| centre | 1.13245 | 0.30744 | 341.6 | 341.5 | +0.1 |
| centre | 1.13245 | 0.443995 | 317.8 | 318.0 | -0.2 |
| centre | 1.13245 | 0.633645 | 291.1 | 291.0 | +0.1 |
| centre | 1.13245 | 0.876415 | 262.5 | 262.5 | +0.0 |
| centre | 1.13245 | 1.12735 | 237.4 | 238.0 | -0.6 |
| centre | 1.13245 | 1.2579 | 225.4 | 226.0 | -0.6 |
| centre | 1.13245 | 1.5088 | 206.0 | 206.0 | +0.0 |
| centre | 1.13245 | 2.131 | 163.8 | 163.0 | +0.8 |
| centre | 1.38335 | 0.0506935 | 457.5 | 457.0 | +0.5 |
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
| centre | 1.7546 | 0.0506935 | 512.1 | 512.5 | -0.4 |
| centre | 1.7546 | 0.1148785 | 485.8 | 486.0 | -0.2 |
| centre | 1.7546 | 0.19511 | 461.9 | 462.0 | -0.1 |
| centre | 1.7546 | 0.30744 | 437.2 | 438.0 | -0.8 |
| centre | 1.7546 | 0.443995 | 413.9 | 415.0 | -1.1 |
| centre | 1.7546 | 0.633645 | 388.0 | 389.0 | -1.0 |
| centre | 1.7546 | 0.876415 | 360.2 | 361.5 | -1.2 |
| centre | 1.7546 | 1.12735 | 336.0 | 337.0 | -1.0 |
| centre | 1.7546 | 1.2579 | 324.2 | 326.0 | -1.8 |
| centre | 1.7546 | 1.5088 | 305.2 | 306.0 | -0.8 |
| centre | 1.7546 | 2.131 | 263.6 | 264.0 | -0.4 |
| centre | 2.25645 | 0.0506935 | 578.5 | 578.5 | +0.0 |
| centre | 2.25645 | 0.1148785 | 551.2 | 551.0 | +0.2 |
| centre | 2.25645 | 0.19511 | 526.6 | 526.5 | +0.1 |
| centre | 2.25645 | 0.30744 | 501.8 | 502.0 | -0.2 |
| centre | 2.25645 | 0.443995 | 478.6 | 479.0 | -0.4 |
| centre | 2.25645 | 0.633645 | 453.4 | 453.5 | -0.1 |
| centre | 2.25645 | 0.876415 | 426.2 | 427.0 | -0.8 |
| centre | 2.25645 | 1.12735 | 402.5 | 403.0 | -0.5 |
| centre | 2.25645 | 1.2579 | 391.0 | 392.0 | -1.0 |
| centre | 2.25645 | 1.5088 | 372.4 | 372.5 | -0.1 |
| centre | 2.25645 | 2.131 | 331.4 | 331.0 | +0.4 |
| midpoint of constrained_pin_transition | 0.098835 | 0.0186 | 153.2 | 154.0 | -0.8 |
| midpoint of constrained_pin_transition | 0.098835 | 0.082787 | 124.0 | 124.5 | -0.5 |
| midpoint of constrained_pin_transition | 0.098835 | 0.14697 | 101.0 | 101.5 | -0.5 |
| midpoint of constrained_pin_transition | 0.098835 | 0.24325 | 76.0 | 76.5 | -0.5 |
| midpoint of constrained_pin_transition | 0.098835 | 0.37163 | 50.2 | 51.0 | -0.8 |
| midpoint of constrained_pin_transition | 0.098835 | 0.51636 | 26.8 | 27.5 | -0.8 |
| midpoint of constrained_pin_transition | 0.098835 | 0.75093 | -3.5 | -3.0 | -0.5 |
| midpoint of constrained_pin_transition | 0.098835 | 1.0019 | -30.2 | -29.0 | -1.2 |
| midpoint of constrained_pin_transition | 0.098835 | 1.2528 | -52.5 | -51.5 | -1.0 |
| midpoint of constrained_pin_transition | 0.098835 | 1.263 | -53.5 | -52.5 | -1.0 |
| midpoint of constrained_pin_transition | 0.098835 | 1.7546 | -90.2 | -89.0 | -1.2 |
| midpoint of constrained_pin_transition | 0.098835 | 2.5074 | -135.0 | -134.0 | -1.0 |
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
| midpoint of constrained_pin_transition | 0.42795 | 0.0186 | 271.8 | 273.5 | -1.7 |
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
| midpoint of constrained_pin_transition | 0.87641 | 1.7546 | 136.7 | 138.0 | -1.3 |
| midpoint of constrained_pin_transition | 0.87641 | 2.5074 | 90.2 | 91.0 | -0.8 |
| midpoint of constrained_pin_transition | 1.1324 | 0.0186 | 429.5 | 430.0 | -0.5 |
| midpoint of constrained_pin_transition | 1.1324 | 0.082787 | 400.5 | 401.5 | -1.0 |
| midpoint of constrained_pin_transition | 1.1324 | 0.14697 | 378.5 | 379.0 | -0.5 |
| midpoint of constrained_pin_transition | 1.1324 | 0.24325 | 354.0 | 355.0 | -1.0 |
| midpoint of constrained_pin_transition | 1.1324 | 0.37163 | 329.2 | 330.0 | -0.8 |
| midpoint of constrained_pin_transition | 1.1324 | 0.51636 | 306.2 | 307.0 | -0.8 |
| midpoint of constrained_pin_transition | 1.1324 | 0.75093 | 276.0 | 276.5 | -0.5 |
| midpoint of constrained_pin_transition | 1.1324 | 1.0019 | 249.0 | 249.5 | -0.5 |
| midpoint of constrained_pin_transition | 1.1324 | 1.2528 | 225.7 | 226.5 | -0.8 |
| midpoint of constrained_pin_transition | 1.1324 | 1.263 | 225.0 | 226.0 | -1.0 |
| midpoint of constrained_pin_transition | 1.1324 | 1.7546 | 187.0 | 188.0 | -1.0 |
| midpoint of constrained_pin_transition | 1.1324 | 2.5074 | 140.5 | 141.0 | -0.5 |
| midpoint of constrained_pin_transition | 1.3834 | 0.0186 | 472.3 | 472.5 | -0.2 |
| midpoint of constrained_pin_transition | 1.3834 | 0.082787 | 442.8 | 443.0 | -0.2 |
| midpoint of constrained_pin_transition | 1.3834 | 0.14697 | 420.5 | 421.0 | -0.5 |
| midpoint of constrained_pin_transition | 1.3834 | 0.24325 | 396.0 | 396.5 | -0.5 |
| midpoint of constrained_pin_transition | 1.3834 | 0.37163 | 371.5 | 372.0 | -0.5 |
| midpoint of constrained_pin_transition | 1.3834 | 0.51636 | 348.8 | 349.5 | -0.7 |
| midpoint of constrained_pin_transition | 1.3834 | 0.75093 | 318.8 | 319.5 | -0.7 |
| midpoint of constrained_pin_transition | 1.3834 | 1.0019 | 292.0 | 292.5 | -0.5 |
| midpoint of constrained_pin_transition | 1.3834 | 1.2528 | 269.3 | 270.0 | -0.7 |
| midpoint of constrained_pin_transition | 1.3834 | 1.263 | 268.5 | 269.0 | -0.5 |
| midpoint of constrained_pin_transition | 1.3834 | 1.7546 | 230.8 | 231.5 | -0.7 |
| midpoint of constrained_pin_transition | 1.3834 | 2.5074 | 184.3 | 184.5 | -0.2 |
| midpoint of constrained_pin_transition | 1.7546 | 0.0186 | 527.0 | 528.0 | -1.0 |
| midpoint of constrained_pin_transition | 1.7546 | 0.082787 | 497.2 | 498.5 | -1.2 |
| midpoint of constrained_pin_transition | 1.7546 | 0.14697 | 474.2 | 475.5 | -1.2 |
| midpoint of constrained_pin_transition | 1.7546 | 0.24325 | 449.5 | 451.0 | -1.5 |
| midpoint of constrained_pin_transition | 1.7546 | 0.37163 | 425.0 | 426.5 | -1.5 |
| midpoint of constrained_pin_transition | 1.7546 | 0.51636 | 402.8 | 404.5 | -1.8 |
| midpoint of constrained_pin_transition | 1.7546 | 0.75093 | 373.2 | 375.0 | -1.8 |
| midpoint of constrained_pin_transition | 1.7546 | 1.0019 | 347.2 | 349.0 | -1.8 |
| midpoint of constrained_pin_transition | 1.7546 | 1.2528 | 324.8 | 326.0 | -1.2 |
| midpoint of constrained_pin_transition | 1.7546 | 1.263 | 323.8 | 325.5 | -1.8 |
| midpoint of constrained_pin_transition | 1.7546 | 1.7546 | 286.8 | 288.0 | -1.2 |
| midpoint of constrained_pin_transition | 1.7546 | 2.5074 | 240.5 | 242.0 | -1.5 |
| midpoint of constrained_pin_transition | 2.2565 | 0.0186 | 593.8 | 594.5 | -0.7 |
| midpoint of constrained_pin_transition | 2.2565 | 0.082787 | 563.3 | 564.0 | -0.7 |
| midpoint of constrained_pin_transition | 2.2565 | 0.14697 | 539.3 | 540.0 | -0.7 |
| midpoint of constrained_pin_transition | 2.2565 | 0.24325 | 514.0 | 515.0 | -1.0 |
| midpoint of constrained_pin_transition | 2.2565 | 0.37163 | 489.5 | 490.5 | -1.0 |
| midpoint of constrained_pin_transition | 2.2565 | 0.51636 | 467.8 | 469.0 | -1.2 |
| midpoint of constrained_pin_transition | 2.2565 | 0.75093 | 439.0 | 440.0 | -1.0 |
| midpoint of constrained_pin_transition | 2.2565 | 1.0019 | 413.5 | 414.5 | -1.0 |
| midpoint of constrained_pin_transition | 2.2565 | 1.2528 | 391.5 | 392.5 | -1.0 |
| midpoint of constrained_pin_transition | 2.2565 | 1.263 | 390.5 | 391.5 | -1.0 |
| midpoint of constrained_pin_transition | 2.2565 | 1.7546 | 354.3 | 355.0 | -0.7 |
| midpoint of constrained_pin_transition | 2.2565 | 2.5074 | 308.5 | 309.5 | -1.0 |
| midpoint of related_pin_transition | 0.0186 | 0.050694 | 104.7 | 104.5 | +0.2 |
| midpoint of related_pin_transition | 0.17907 | 0.050694 | 172.5 | 172.0 | +0.5 |
| midpoint of related_pin_transition | 0.33953 | 0.050694 | 231.0 | 230.5 | +0.5 |
| midpoint of related_pin_transition | 0.51636 | 0.050694 | 283.7 | 283.5 | +0.2 |
| midpoint of related_pin_transition | 0.75093 | 0.050694 | 340.7 | 340.0 | +0.7 |
| midpoint of related_pin_transition | 1.0019 | 0.050694 | 391.7 | 391.5 | +0.2 |
| midpoint of related_pin_transition | 1.263 | 0.050694 | 438.2 | 437.5 | +0.7 |
| midpoint of related_pin_transition | 1.5037 | 0.050694 | 476.7 | 476.0 | +0.7 |
| midpoint of related_pin_transition | 2.0055 | 0.050694 | 547.5 | 547.0 | +0.5 |
| midpoint of related_pin_transition | 2.5074 | 0.050694 | 609.5 | 609.0 | +0.5 |
| midpoint of related_pin_transition | 0.0186 | 0.11488 | 78.5 | 77.5 | +1.0 |
| midpoint of related_pin_transition | 0.17907 | 0.11488 | 146.5 | 145.5 | +1.0 |
| midpoint of related_pin_transition | 0.33953 | 0.11488 | 205.5 | 204.5 | +1.0 |
| midpoint of related_pin_transition | 0.51636 | 0.11488 | 258.5 | 257.5 | +1.0 |
| midpoint of related_pin_transition | 0.75093 | 0.11488 | 315.5 | 314.5 | +1.0 |
| midpoint of related_pin_transition | 1.0019 | 0.11488 | 366.5 | 365.5 | +1.0 |
| midpoint of related_pin_transition | 1.263 | 0.11488 | 412.5 | 411.5 | +1.0 |
| midpoint of related_pin_transition | 1.5037 | 0.11488 | 450.7 | 449.5 | +1.2 |
| midpoint of related_pin_transition | 2.0055 | 0.11488 | 520.7 | 519.5 | +1.2 |
| midpoint of related_pin_transition | 2.5074 | 0.11488 | 581.7 | 581.0 | +0.7 |
| midpoint of related_pin_transition | 0.0186 | 0.19511 | 54.5 | 53.5 | +1.0 |
| midpoint of related_pin_transition | 0.17907 | 0.19511 | 122.5 | 122.0 | +0.5 |
| midpoint of related_pin_transition | 0.33953 | 0.19511 | 182.0 | 181.0 | +1.0 |
| midpoint of related_pin_transition | 0.51636 | 0.19511 | 235.0 | 234.0 | +1.0 |
| midpoint of related_pin_transition | 0.75093 | 0.19511 | 292.2 | 291.5 | +0.8 |
| midpoint of related_pin_transition | 1.0019 | 0.19511 | 343.2 | 342.5 | +0.8 |
| midpoint of related_pin_transition | 1.263 | 0.19511 | 389.2 | 388.5 | +0.8 |
| midpoint of related_pin_transition | 1.5037 | 0.19511 | 427.2 | 426.0 | +1.2 |
| midpoint of related_pin_transition | 2.0055 | 0.19511 | 496.5 | 495.5 | +1.0 |
| midpoint of related_pin_transition | 2.5074 | 0.19511 | 556.8 | 555.5 | +1.2 |
| midpoint of related_pin_transition | 0.0186 | 0.30744 | 29.0 | 28.5 | +0.5 |
| midpoint of related_pin_transition | 0.17907 | 0.30744 | 97.2 | 96.5 | +0.8 |
| midpoint of related_pin_transition | 0.33953 | 0.30744 | 156.5 | 155.5 | +1.0 |
| midpoint of related_pin_transition | 0.51636 | 0.30744 | 209.5 | 209.0 | +0.5 |
| midpoint of related_pin_transition | 0.75093 | 0.30744 | 267.2 | 266.5 | +0.8 |
| midpoint of related_pin_transition | 1.0019 | 0.30744 | 318.5 | 318.0 | +0.5 |
| midpoint of related_pin_transition | 1.263 | 0.30744 | 364.8 | 364.0 | +0.8 |
| midpoint of related_pin_transition | 1.5037 | 0.30744 | 402.8 | 402.0 | +0.8 |
| midpoint of related_pin_transition | 2.0055 | 0.30744 | 471.8 | 471.0 | +0.8 |
| midpoint of related_pin_transition | 2.5074 | 0.30744 | 531.8 | 531.0 | +0.8 |
| midpoint of related_pin_transition | 0.0186 | 0.444 | 4.5 | 4.0 | +0.5 |
| midpoint of related_pin_transition | 0.17907 | 0.444 | 72.5 | 72.0 | +0.5 |
| midpoint of related_pin_transition | 0.33953 | 0.444 | 131.5 | 131.0 | +0.5 |
| midpoint of related_pin_transition | 0.51636 | 0.444 | 184.7 | 184.5 | +0.2 |
| midpoint of related_pin_transition | 0.75093 | 0.444 | 242.7 | 242.0 | +0.7 |
| midpoint of related_pin_transition | 1.0019 | 0.444 | 294.5 | 294.0 | +0.5 |
| midpoint of related_pin_transition | 1.263 | 0.444 | 341.0 | 340.5 | +0.5 |
| midpoint of related_pin_transition | 1.5037 | 0.444 | 379.2 | 378.5 | +0.7 |
| midpoint of related_pin_transition | 2.0055 | 0.444 | 448.5 | 448.0 | +0.5 |
| midpoint of related_pin_transition | 2.5074 | 0.444 | 508.7 | 508.0 | +0.7 |
| midpoint of related_pin_transition | 0.0186 | 0.63365 | -22.0 | -23.0 | +1.0 |
| midpoint of related_pin_transition | 0.17907 | 0.63365 | 45.2 | 44.5 | +0.7 |
| midpoint of related_pin_transition | 0.33953 | 0.63365 | 104.0 | 103.0 | +1.0 |
| midpoint of related_pin_transition | 0.51636 | 0.63365 | 157.5 | 156.5 | +1.0 |
| midpoint of related_pin_transition | 0.75093 | 0.63365 | 215.5 | 214.5 | +1.0 |
| midpoint of related_pin_transition | 1.0019 | 0.63365 | 267.7 | 267.0 | +0.7 |
| midpoint of related_pin_transition | 1.263 | 0.63365 | 314.5 | 314.0 | +0.5 |
| midpoint of related_pin_transition | 1.5037 | 0.63365 | 353.0 | 352.5 | +0.5 |
| midpoint of related_pin_transition | 2.0055 | 0.63365 | 423.0 | 422.5 | +0.5 |
| midpoint of related_pin_transition | 2.5074 | 0.63365 | 483.7 | 483.0 | +0.7 |
| midpoint of related_pin_transition | 0.0186 | 0.87641 | -50.2 | -51.0 | +0.8 |
| midpoint of related_pin_transition | 0.17907 | 0.87641 | 16.5 | 16.0 | +0.5 |
| midpoint of related_pin_transition | 0.33953 | 0.87641 | 74.8 | 74.0 | +0.8 |
| midpoint of related_pin_transition | 0.51636 | 0.87641 | 128.3 | 127.5 | +0.8 |
| midpoint of related_pin_transition | 0.75093 | 0.87641 | 186.3 | 186.0 | +0.3 |
| midpoint of related_pin_transition | 1.0019 | 0.87641 | 239.0 | 238.0 | +1.0 |
| midpoint of related_pin_transition | 1.263 | 0.87641 | 286.0 | 285.5 | +0.5 |
| midpoint of related_pin_transition | 1.5037 | 0.87641 | 324.8 | 324.5 | +0.3 |
| midpoint of related_pin_transition | 2.0055 | 0.87641 | 395.8 | 395.0 | +0.8 |
| midpoint of related_pin_transition | 2.5074 | 0.87641 | 456.8 | 456.5 | +0.3 |
| midpoint of related_pin_transition | 0.0186 | 1.1273 | -74.5 | -75.0 | +0.5 |
| midpoint of related_pin_transition | 0.17907 | 1.1273 | -8.2 | -8.5 | +0.3 |
| midpoint of related_pin_transition | 0.33953 | 1.1273 | 49.5 | 49.0 | +0.5 |
| midpoint of related_pin_transition | 0.51636 | 1.1273 | 102.8 | 102.5 | +0.3 |
| midpoint of related_pin_transition | 0.75093 | 1.1273 | 161.0 | 160.5 | +0.5 |
| midpoint of related_pin_transition | 1.0019 | 1.1273 | 213.8 | 213.5 | +0.3 |
| midpoint of related_pin_transition | 1.263 | 1.1273 | 261.0 | 261.0 | +0.0 |
| midpoint of related_pin_transition | 1.5037 | 1.1273 | 300.3 | 300.0 | +0.3 |
| midpoint of related_pin_transition | 2.0055 | 1.1273 | 371.8 | 371.5 | +0.3 |
| midpoint of related_pin_transition | 2.5074 | 1.1273 | 433.3 | 433.0 | +0.3 |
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
| midpoint of related_pin_transition | 1.0019 | 1.5088 | 182.0 | 181.5 | +0.5 |
| midpoint of related_pin_transition | 1.263 | 1.5088 | 230.0 | 229.0 | +1.0 |
| midpoint of related_pin_transition | 1.5037 | 1.5088 | 269.2 | 268.5 | +0.8 |
| midpoint of related_pin_transition | 2.0055 | 1.5088 | 341.2 | 340.5 | +0.8 |
| midpoint of related_pin_transition | 2.5074 | 1.5088 | 403.5 | 402.5 | +1.0 |
| midpoint of related_pin_transition | 0.0186 | 2.131 | -145.2 | -146.5 | +1.3 |
| midpoint of related_pin_transition | 0.17907 | 2.131 | -80.0 | -81.0 | +1.0 |
| midpoint of related_pin_transition | 0.33953 | 2.131 | -23.2 | -24.5 | +1.3 |
| midpoint of related_pin_transition | 0.51636 | 2.131 | 29.3 | 28.0 | +1.3 |
| midpoint of related_pin_transition | 0.75093 | 2.131 | 87.2 | 86.0 | +1.2 |
| midpoint of related_pin_transition | 1.0019 | 2.131 | 139.8 | 138.5 | +1.2 |
| midpoint of related_pin_transition | 1.263 | 2.131 | 187.8 | 186.5 | +1.2 |
| midpoint of related_pin_transition | 1.5037 | 2.131 | 227.2 | 226.0 | +1.2 |
| midpoint of related_pin_transition | 2.0055 | 2.131 | 300.0 | 298.5 | +1.5 |
| midpoint of related_pin_transition | 2.5074 | 2.131 | 362.8 | 361.5 | +1.2 |

Worst cell centre -1.8 ps at constrained_pin_transition 1.7546, related_pin_transition 1.2579.
Worst midpoint of constrained_pin_transition -1.8 ps at constrained_pin_transition 1.7546, related_pin_transition 0.51636.
Worst midpoint of related_pin_transition +1.5 ps at constrained_pin_transition 2.0055, related_pin_transition 2.131.

## DF-QR: hold_rising fall_constraint

### Scans

Along constrained_pin_transition, at related_pin_transition 0.0186, 0.51636, 2.5074:

| constrained_pin_transition | 0.0186 | 0.51636 | 2.5074 |
|---|---|---|---|
| 0.0186 | -21.0 | 77.4 | 212.2 |
| 0.050693 | -34.9 | 63.7 | 198.9 |
| 0.082787 | -48.8 | 50.2 | 185.7 |
| 0.11488 | -61.9 | 37.1 | 173.0 |
| 0.14697 | -74.3 | 24.7 | 160.9 |
| 0.17907 | -85.3 | 12.9 | 149.4 |
| 0.21116 | -95.1 | 1.7 | 138.4 |
| 0.24325 | -104.1 | -8.7 | 127.8 |
| 0.27535 | -112.3 | -18.4 | 117.8 |
| 0.30744 | -119.9 | -27.6 | 108.2 |
| 0.33953 | -126.9 | -36.4 | 99.1 |
| 0.37163 | -133.4 | -44.7 | 90.3 |
| 0.40372 | -139.6 | -52.8 | 81.9 |
| 0.43581 | -145.2 | -60.5 | 73.8 |
| 0.46791 | -150.7 | -67.9 | 65.9 |
| 0.5 | -155.8 | -75.1 | 58.3 |
| 0.51636 | -158.3 | -78.6 | 54.5 |
| 0.75093 | -188.8 | -123.9 | 5.1 |
| 1.0019 | -214.4 | -164.1 | -40.0 |
| 1.2528 | -235.8 | -198.7 | -79.8 |
| 1.263 | -236.6 | -200.0 | -81.3 |
| 1.5037 | -254.3 | -229.2 | -115.6 |
| 1.7546 | -270.9 | -256.7 | -148.3 |
| 2.0055 | -285.8 | -281.8 | -178.5 |
| 2.2565 | -299.5 | -305.1 | -206.8 |
| 2.5074 | -312.1 | -326.7 | -233.3 |

Along related_pin_transition, at constrained_pin_transition 0.0186, 0.51636, 2.5074:

| related_pin_transition | 0.0186 | 0.51636 | 2.5074 |
|---|---|---|---|
| 0.0186 | -21.0 | -158.3 | -312.1 |
| 0.050693 | -9.4 | -151.2 | -316.0 |
| 0.082787 | 1.1 | -144.2 | -322.4 |
| 0.11488 | 10.3 | -137.1 | -327.6 |
| 0.14697 | 18.4 | -130.9 | -332.3 |
| 0.17907 | 25.6 | -125.0 | -334.9 |
| 0.21116 | 32.1 | -119.4 | -336.0 |
| 0.24325 | 38.2 | -114.2 | -336.1 |
| 0.27535 | 43.8 | -109.2 | -335.7 |
| 0.30744 | 49.2 | -104.4 | -334.7 |
| 0.33953 | 54.2 | -99.9 | -333.7 |
| 0.37163 | 58.8 | -95.7 | -332.7 |
| 0.40372 | 63.3 | -91.6 | -331.4 |
| 0.43581 | 67.5 | -87.7 | -330.1 |
| 0.46791 | 71.6 | -84.0 | -328.8 |
| 0.5 | 75.5 | -80.4 | -327.3 |
| 0.51636 | 77.4 | -78.6 | -326.7 |
| 0.75093 | 101.7 | -55.6 | -315.7 |
| 1.0019 | 123.1 | -35.0 | -303.6 |
| 1.2528 | 141.6 | -16.8 | -291.5 |
| 1.263 | 142.3 | -16.1 | -291.0 |
| 1.5037 | 158.1 | -0.4 | -279.5 |
| 1.7546 | 173.1 | 14.6 | -267.6 |
| 2.0055 | 187.0 | 28.7 | -255.9 |
| 2.2565 | 200.0 | 41.9 | -244.4 |
| 2.5074 | 212.2 | 54.5 | -233.3 |

### Placement

Placed 11 x 13 within 1.5 ps.

| slew | points | above the scans | below the scans |
|---|---|---|---|
| constrained_pin_transition | 0.0186, 0.14697, 0.24325, 0.37163, 0.51636, 0.75093, 1.0019, 1.263, 1.5037, 2.0055, 2.5074 | 1.25 | 0.00 |
| related_pin_transition | 0.0186, 0.082787, 0.14697, 0.17907, 0.21116, 0.27535, 0.40372, 0.51636, 0.75093, 1.0019, 1.263, 1.7546, 2.5074 | 0.25 | 1.25 |

On the scans a cell lies at worst 1.50 ps off.

Placed per slew alone, each slew within 1.5 ps of its own scans, the grid would be 11 x 10 with a cell 2.55 ps off on the scans.

### Round 1, 11 x 13

constrained_pin_transition: 0.0186, 0.14697, 0.24325, 0.37163, 0.51636, 0.75093, 1.0019, 1.263, 1.5037, 2.0055, 2.5074

related_pin_transition: 0.0186, 0.082787, 0.14697, 0.17907, 0.21116, 0.27535, 0.40372, 0.51636, 0.75093, 1.0019, 1.263, 1.7546, 2.5074

Worst cell centre +1.6 ps at constrained_pin_transition 1.7546, related_pin_transition 0.1148785.
Worst midpoint of constrained_pin_transition +1.5 ps at constrained_pin_transition 1.7546, related_pin_transition 0.21116.
Worst midpoint of related_pin_transition -1.0 ps at constrained_pin_transition 2.5074, related_pin_transition 0.050694.

0 of 120 centres and 0 of 262 midpoints on grid lines lie more than 2 ps from interpolation.

### Final grid, 11 x 13

| point | constrained_pin_transition | related_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|---|
| centre | 0.082785 | 0.0506935 | -36.2 | -36.5 | +0.2 |
| centre | 0.082785 | 0.1148785 | -16.4 | -16.5 | +0.1 |
| centre | 0.082785 | 0.16302 | -4.1 | -4.5 | +0.4 |
| centre | 0.082785 | 0.195115 | 2.7 | 2.0 | +0.7 |
| centre | 0.082785 | 0.243255 | 11.9 | 11.5 | +0.4 |
| centre | 0.082785 | 0.339535 | 27.5 | 27.5 | +0.0 |
| centre | 0.082785 | 0.46004 | 44.2 | 43.5 | +0.8 |
| centre | 0.082785 | 0.633645 | 63.5 | 63.5 | +0.0 |
| centre | 0.082785 | 0.876415 | 86.5 | 86.0 | +0.5 |
| centre | 0.082785 | 1.13245 | 106.8 | 106.0 | +0.8 |
| centre | 0.082785 | 1.5088 | 131.9 | 131.5 | +0.4 |
| centre | 0.082785 | 2.131 | 167.1 | 167.0 | +0.1 |
| centre | 0.19511 | 0.0506935 | -78.1 | -79.0 | +0.9 |
| centre | 0.19511 | 0.1148785 | -58.8 | -59.0 | +0.2 |
| centre | 0.19511 | 0.16302 | -46.8 | -47.5 | +0.8 |
| centre | 0.19511 | 0.195115 | -40.0 | -41.0 | +1.0 |
| centre | 0.19511 | 0.243255 | -30.9 | -31.5 | +0.6 |
| centre | 0.19511 | 0.339535 | -15.4 | -16.0 | +0.6 |
| centre | 0.19511 | 0.46004 | 1.2 | 0.5 | +0.7 |
| centre | 0.19511 | 0.633645 | 20.5 | 20.5 | -0.0 |
| centre | 0.19511 | 0.876415 | 43.5 | 43.0 | +0.5 |
| centre | 0.19511 | 1.13245 | 63.8 | 63.5 | +0.2 |
| centre | 0.19511 | 1.5088 | 89.0 | 89.0 | +0.0 |
| centre | 0.19511 | 2.131 | 124.6 | 125.0 | -0.4 |
| centre | 0.30744 | 0.0506935 | -108.9 | -109.5 | +0.6 |
| centre | 0.30744 | 0.1148785 | -91.2 | -91.5 | +0.2 |
| centre | 0.30744 | 0.16302 | -79.9 | -80.5 | +0.6 |
| centre | 0.30744 | 0.195115 | -73.4 | -74.5 | +1.1 |
| centre | 0.30744 | 0.243255 | -64.6 | -65.5 | +0.9 |
| centre | 0.30744 | 0.339535 | -49.6 | -50.0 | +0.4 |
| centre | 0.30744 | 0.46004 | -33.4 | -34.0 | +0.6 |
| centre | 0.30744 | 0.633645 | -14.5 | -15.0 | +0.5 |
| centre | 0.30744 | 0.876415 | 8.2 | 7.5 | +0.8 |
| centre | 0.30744 | 1.13245 | 28.5 | 28.0 | +0.5 |
| centre | 0.30744 | 1.5088 | 53.6 | 53.5 | +0.1 |
| centre | 0.30744 | 2.131 | 89.3 | 89.5 | -0.2 |
| centre | 0.443995 | 0.0506935 | -137.6 | -138.5 | +0.9 |
| centre | 0.443995 | 0.1148785 | -122.5 | -123.0 | +0.5 |
| centre | 0.443995 | 0.16302 | -112.2 | -113.0 | +0.8 |
| centre | 0.443995 | 0.195115 | -106.3 | -107.0 | +0.7 |
| centre | 0.443995 | 0.243255 | -98.0 | -98.5 | +0.5 |
| centre | 0.443995 | 0.339535 | -83.8 | -84.0 | +0.2 |
| centre | 0.443995 | 0.46004 | -68.1 | -68.5 | +0.4 |
| centre | 0.443995 | 0.633645 | -49.9 | -50.0 | +0.1 |
| centre | 0.443995 | 0.876415 | -27.8 | -28.0 | +0.2 |
| centre | 0.443995 | 1.13245 | -7.8 | -8.0 | +0.2 |
| centre | 0.443995 | 1.5088 | 17.2 | 17.0 | +0.2 |
| centre | 0.443995 | 2.131 | 52.6 | 53.0 | -0.4 |
| centre | 0.633645 | 0.0506935 | -167.6 | -169.0 | +1.4 |
| centre | 0.633645 | 0.1148785 | -156.1 | -157.0 | +0.9 |
| centre | 0.633645 | 0.16302 | -147.8 | -149.0 | +1.2 |
| centre | 0.633645 | 0.195115 | -142.5 | -143.5 | +1.0 |
| centre | 0.633645 | 0.243255 | -135.0 | -136.5 | +1.5 |
| centre | 0.633645 | 0.339535 | -122.0 | -122.5 | +0.5 |
| centre | 0.633645 | 0.46004 | -107.4 | -108.5 | +1.1 |
| centre | 0.633645 | 0.633645 | -89.9 | -90.5 | +0.6 |
| centre | 0.633645 | 0.876415 | -68.8 | -69.5 | +0.8 |
| centre | 0.633645 | 1.13245 | -49.4 | -50.0 | +0.6 |
| centre | 0.633645 | 1.5088 | -24.8 | -25.5 | +0.8 |
| centre | 0.633645 | 2.131 | 10.3 | 10.0 | +0.3 |
| centre | 0.876415 | 0.0506935 | -198.2 | -199.0 | +0.8 |
| centre | 0.876415 | 0.1148785 | -191.1 | -192.0 | +0.9 |
| centre | 0.876415 | 0.16302 | -185.0 | -186.0 | +1.0 |
| centre | 0.876415 | 0.195115 | -180.8 | -181.5 | +0.8 |
| centre | 0.876415 | 0.243255 | -174.4 | -175.0 | +0.6 |
| centre | 0.876415 | 0.339535 | -162.9 | -163.5 | +0.6 |
| centre | 0.876415 | 0.46004 | -149.6 | -150.5 | +0.9 |
| centre | 0.876415 | 0.633645 | -133.4 | -134.0 | +0.6 |
| centre | 0.876415 | 0.876415 | -113.4 | -114.0 | +0.6 |
| centre | 0.876415 | 1.13245 | -94.9 | -95.5 | +0.6 |
| centre | 0.876415 | 1.5088 | -71.1 | -71.5 | +0.4 |
| centre | 0.876415 | 2.131 | -36.7 | -37.0 | +0.3 |
| centre | 1.13245 | 0.0506935 | -224.2 | -224.5 | +0.2 |
| centre | 1.13245 | 0.1148785 | -221.0 | -221.5 | +0.5 |
| centre | 1.13245 | 0.16302 | -217.2 | -218.0 | +0.8 |
| centre | 1.13245 | 0.195115 | -214.0 | -214.5 | +0.5 |
| centre | 1.13245 | 0.243255 | -208.8 | -209.5 | +0.8 |
| centre | 1.13245 | 0.339535 | -198.8 | -199.0 | +0.2 |
| centre | 1.13245 | 0.46004 | -187.1 | -187.5 | +0.4 |
| centre | 1.13245 | 0.633645 | -172.4 | -172.5 | +0.1 |
| centre | 1.13245 | 0.876415 | -153.6 | -154.0 | +0.4 |
| centre | 1.13245 | 1.13245 | -136.1 | -136.5 | +0.4 |
| centre | 1.13245 | 1.5088 | -113.2 | -113.5 | +0.2 |
| centre | 1.13245 | 2.131 | -79.6 | -79.5 | -0.1 |
| centre | 1.38335 | 0.0506935 | -245.8 | -245.5 | -0.3 |
| centre | 1.38335 | 0.1148785 | -245.6 | -246.5 | +0.9 |
| centre | 1.38335 | 0.16302 | -244.1 | -244.5 | +0.4 |
| centre | 1.38335 | 0.195115 | -241.9 | -242.0 | +0.1 |
| centre | 1.38335 | 0.243255 | -237.6 | -238.0 | +0.4 |
| centre | 1.38335 | 0.339535 | -229.1 | -229.5 | +0.4 |
| centre | 1.38335 | 0.46004 | -219.0 | -219.5 | +0.5 |
| centre | 1.38335 | 0.633645 | -205.6 | -205.5 | -0.1 |
| centre | 1.38335 | 0.876415 | -188.4 | -188.5 | +0.1 |
| centre | 1.38335 | 1.13245 | -171.9 | -172.0 | +0.1 |
| centre | 1.38335 | 1.5088 | -149.8 | -150.0 | +0.2 |
| centre | 1.38335 | 2.131 | -117.0 | -117.0 | +0.0 |
| centre | 1.7546 | 0.0506935 | -272.1 | -272.0 | -0.1 |
| centre | 1.7546 | 0.1148785 | -275.9 | -277.5 | +1.6 |
| centre | 1.7546 | 0.16302 | -277.1 | -278.5 | +1.4 |
| centre | 1.7546 | 0.195115 | -276.2 | -277.5 | +1.2 |
| centre | 1.7546 | 0.243255 | -273.6 | -275.0 | +1.4 |
| centre | 1.7546 | 0.339535 | -267.4 | -268.5 | +1.1 |
| centre | 1.7546 | 0.46004 | -259.1 | -260.0 | +0.9 |
| centre | 1.7546 | 0.633645 | -247.6 | -248.5 | +0.9 |
| centre | 1.7546 | 0.876415 | -232.4 | -233.5 | +1.1 |
| centre | 1.7546 | 1.13245 | -217.2 | -218.5 | +1.2 |
| centre | 1.7546 | 1.5088 | -196.5 | -197.5 | +1.0 |
| centre | 1.7546 | 2.131 | -165.1 | -166.0 | +0.9 |
| centre | 2.25645 | 0.0506935 | -303.0 | -302.5 | -0.5 |
| centre | 2.25645 | 0.1148785 | -311.1 | -312.0 | +0.9 |
| centre | 2.25645 | 0.16302 | -315.8 | -317.0 | +1.2 |
| centre | 2.25645 | 0.195115 | -316.8 | -317.5 | +0.8 |
| centre | 2.25645 | 0.243255 | -316.2 | -317.0 | +0.8 |
| centre | 2.25645 | 0.339535 | -312.6 | -313.5 | +0.9 |
| centre | 2.25645 | 0.46004 | -306.9 | -307.5 | +0.6 |
| centre | 2.25645 | 0.633645 | -297.9 | -298.5 | +0.6 |
| centre | 2.25645 | 0.876415 | -285.1 | -286.0 | +0.9 |
| centre | 2.25645 | 1.13245 | -271.9 | -272.5 | +0.6 |
| centre | 2.25645 | 1.5088 | -253.0 | -253.5 | +0.5 |
| centre | 2.25645 | 2.131 | -223.2 | -223.5 | +0.3 |
| midpoint of constrained_pin_transition | 0.082785 | 0.0186 | -47.5 | -48.5 | +1.0 |
| midpoint of constrained_pin_transition | 0.082785 | 0.082787 | -25.0 | -26.0 | +1.0 |
| midpoint of constrained_pin_transition | 0.082785 | 0.14697 | -7.8 | -8.5 | +0.8 |
| midpoint of constrained_pin_transition | 0.082785 | 0.17907 | -0.5 | -1.0 | +0.5 |
| midpoint of constrained_pin_transition | 0.082785 | 0.21116 | 6.0 | 5.5 | +0.5 |
| midpoint of constrained_pin_transition | 0.082785 | 0.27535 | 17.8 | 17.0 | +0.8 |
| midpoint of constrained_pin_transition | 0.082785 | 0.40372 | 37.2 | 36.5 | +0.8 |
| midpoint of constrained_pin_transition | 0.082785 | 0.51636 | 51.2 | 50.5 | +0.8 |
| midpoint of constrained_pin_transition | 0.082785 | 0.75093 | 75.8 | 75.0 | +0.8 |
| midpoint of constrained_pin_transition | 0.082785 | 1.0019 | 97.2 | 96.0 | +1.2 |
| midpoint of constrained_pin_transition | 0.082785 | 1.263 | 116.2 | 115.5 | +0.8 |
| midpoint of constrained_pin_transition | 0.082785 | 1.7546 | 147.5 | 146.5 | +1.0 |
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
| midpoint of constrained_pin_transition | 0.444 | 0.17907 | -109.3 | -110.0 | +0.7 |
| midpoint of constrained_pin_transition | 0.444 | 0.21116 | -103.3 | -104.0 | +0.7 |
| midpoint of constrained_pin_transition | 0.444 | 0.27535 | -92.8 | -93.5 | +0.7 |
| midpoint of constrained_pin_transition | 0.444 | 0.40372 | -74.8 | -75.5 | +0.7 |
| midpoint of constrained_pin_transition | 0.444 | 0.51636 | -61.5 | -62.0 | +0.5 |
| midpoint of constrained_pin_transition | 0.444 | 0.75093 | -38.3 | -39.0 | +0.7 |
| midpoint of constrained_pin_transition | 0.444 | 1.0019 | -17.3 | -18.0 | +0.7 |
| midpoint of constrained_pin_transition | 0.444 | 1.263 | 1.7 | 1.0 | +0.7 |
| midpoint of constrained_pin_transition | 0.444 | 1.7546 | 32.7 | 32.0 | +0.7 |
| midpoint of constrained_pin_transition | 0.444 | 2.5074 | 72.5 | 72.0 | +0.5 |
| midpoint of constrained_pin_transition | 0.63365 | 0.0186 | -173.3 | -174.5 | +1.2 |
| midpoint of constrained_pin_transition | 0.63365 | 0.082787 | -162.0 | -163.5 | +1.5 |
| midpoint of constrained_pin_transition | 0.63365 | 0.14697 | -150.3 | -151.5 | +1.2 |
| midpoint of constrained_pin_transition | 0.63365 | 0.17907 | -145.3 | -146.5 | +1.2 |
| midpoint of constrained_pin_transition | 0.63365 | 0.21116 | -139.8 | -141.0 | +1.2 |
| midpoint of constrained_pin_transition | 0.63365 | 0.27535 | -130.3 | -131.5 | +1.2 |
| midpoint of constrained_pin_transition | 0.63365 | 0.40372 | -113.8 | -115.0 | +1.2 |
| midpoint of constrained_pin_transition | 0.63365 | 0.51636 | -101.0 | -102.5 | +1.5 |
| midpoint of constrained_pin_transition | 0.63365 | 0.75093 | -78.8 | -80.0 | +1.2 |
| midpoint of constrained_pin_transition | 0.63365 | 1.0019 | -58.8 | -59.5 | +0.7 |
| midpoint of constrained_pin_transition | 0.63365 | 1.263 | -40.0 | -41.0 | +1.0 |
| midpoint of constrained_pin_transition | 0.63365 | 1.7546 | -9.5 | -11.0 | +1.5 |
| midpoint of constrained_pin_transition | 0.63365 | 2.5074 | 30.0 | 29.0 | +1.0 |
| midpoint of constrained_pin_transition | 0.87641 | 0.0186 | -201.2 | -202.0 | +0.8 |
| midpoint of constrained_pin_transition | 0.87641 | 0.082787 | -195.2 | -196.0 | +0.8 |
| midpoint of constrained_pin_transition | 0.87641 | 0.14697 | -187.0 | -188.0 | +1.0 |
| midpoint of constrained_pin_transition | 0.87641 | 0.17907 | -183.0 | -183.5 | +0.5 |
| midpoint of constrained_pin_transition | 0.87641 | 0.21116 | -178.5 | -179.5 | +1.0 |
| midpoint of constrained_pin_transition | 0.87641 | 0.27535 | -170.2 | -171.0 | +0.8 |
| midpoint of constrained_pin_transition | 0.87641 | 0.40372 | -155.5 | -156.0 | +0.5 |
| midpoint of constrained_pin_transition | 0.87641 | 0.51636 | -143.7 | -144.5 | +0.8 |
| midpoint of constrained_pin_transition | 0.87641 | 0.75093 | -123.0 | -124.0 | +1.0 |
| midpoint of constrained_pin_transition | 0.87641 | 1.0019 | -103.7 | -104.5 | +0.8 |
| midpoint of constrained_pin_transition | 0.87641 | 1.263 | -86.0 | -87.0 | +1.0 |
| midpoint of constrained_pin_transition | 0.87641 | 1.7546 | -56.2 | -57.0 | +0.8 |
| midpoint of constrained_pin_transition | 0.87641 | 2.5074 | -17.2 | -18.0 | +0.8 |
| midpoint of constrained_pin_transition | 1.1324 | 0.0186 | -225.2 | -225.5 | +0.3 |
| midpoint of constrained_pin_transition | 1.1324 | 0.082787 | -223.2 | -224.0 | +0.8 |
| midpoint of constrained_pin_transition | 1.1324 | 0.14697 | -218.7 | -219.0 | +0.3 |
| midpoint of constrained_pin_transition | 1.1324 | 0.17907 | -215.7 | -216.0 | +0.3 |
| midpoint of constrained_pin_transition | 1.1324 | 0.21116 | -212.2 | -213.0 | +0.8 |
| midpoint of constrained_pin_transition | 1.1324 | 0.27535 | -205.2 | -206.0 | +0.8 |
| midpoint of constrained_pin_transition | 1.1324 | 0.40372 | -192.2 | -193.0 | +0.8 |
| midpoint of constrained_pin_transition | 1.1324 | 0.51636 | -182.0 | -182.5 | +0.5 |
| midpoint of constrained_pin_transition | 1.1324 | 0.75093 | -162.7 | -163.5 | +0.8 |
| midpoint of constrained_pin_transition | 1.1324 | 1.0019 | -144.5 | -145.0 | +0.5 |
| midpoint of constrained_pin_transition | 1.1324 | 1.263 | -127.7 | -128.0 | +0.3 |
| midpoint of constrained_pin_transition | 1.1324 | 1.7546 | -98.7 | -99.5 | +0.8 |
| midpoint of constrained_pin_transition | 1.1324 | 2.5074 | -60.5 | -61.0 | +0.5 |
| midpoint of constrained_pin_transition | 1.3834 | 0.0186 | -245.3 | -245.5 | +0.2 |
| midpoint of constrained_pin_transition | 1.3834 | 0.082787 | -246.3 | -247.0 | +0.7 |
| midpoint of constrained_pin_transition | 1.3834 | 0.14697 | -245.0 | -245.5 | +0.5 |
| midpoint of constrained_pin_transition | 1.3834 | 0.17907 | -243.3 | -243.5 | +0.2 |
| midpoint of constrained_pin_transition | 1.3834 | 0.21116 | -240.5 | -241.0 | +0.5 |
| midpoint of constrained_pin_transition | 1.3834 | 0.27535 | -234.8 | -235.5 | +0.7 |
| midpoint of constrained_pin_transition | 1.3834 | 0.40372 | -223.5 | -224.0 | +0.5 |
| midpoint of constrained_pin_transition | 1.3834 | 0.51636 | -214.5 | -215.0 | +0.5 |
| midpoint of constrained_pin_transition | 1.3834 | 0.75093 | -196.8 | -197.0 | +0.2 |
| midpoint of constrained_pin_transition | 1.3834 | 1.0019 | -180.0 | -180.5 | +0.5 |
| midpoint of constrained_pin_transition | 1.3834 | 1.263 | -163.8 | -164.0 | +0.2 |
| midpoint of constrained_pin_transition | 1.3834 | 1.7546 | -135.8 | -136.5 | +0.7 |
| midpoint of constrained_pin_transition | 1.3834 | 2.5074 | -98.3 | -98.5 | +0.2 |
| midpoint of constrained_pin_transition | 1.7546 | 0.0186 | -269.8 | -270.5 | +0.8 |
| midpoint of constrained_pin_transition | 1.7546 | 0.082787 | -274.5 | -275.5 | +1.0 |
| midpoint of constrained_pin_transition | 1.7546 | 0.14697 | -277.2 | -278.5 | +1.2 |
| midpoint of constrained_pin_transition | 1.7546 | 0.17907 | -277.0 | -278.0 | +1.0 |
| midpoint of constrained_pin_transition | 1.7546 | 0.21116 | -275.5 | -277.0 | +1.5 |
| midpoint of constrained_pin_transition | 1.7546 | 0.27535 | -271.8 | -273.0 | +1.2 |
| midpoint of constrained_pin_transition | 1.7546 | 0.40372 | -263.0 | -264.0 | +1.0 |
| midpoint of constrained_pin_transition | 1.7546 | 0.51636 | -255.2 | -256.5 | +1.2 |
| midpoint of constrained_pin_transition | 1.7546 | 0.75093 | -240.0 | -241.0 | +1.0 |
| midpoint of constrained_pin_transition | 1.7546 | 1.0019 | -224.8 | -226.0 | +1.2 |
| midpoint of constrained_pin_transition | 1.7546 | 1.263 | -209.8 | -211.0 | +1.2 |
| midpoint of constrained_pin_transition | 1.7546 | 1.7546 | -183.2 | -184.5 | +1.2 |
| midpoint of constrained_pin_transition | 1.7546 | 2.5074 | -147.0 | -148.0 | +1.0 |
| midpoint of constrained_pin_transition | 2.2565 | 0.0186 | -298.8 | -299.5 | +0.7 |
| midpoint of constrained_pin_transition | 2.2565 | 0.082787 | -307.3 | -308.0 | +0.7 |
| midpoint of constrained_pin_transition | 2.2565 | 0.14697 | -315.0 | -315.5 | +0.5 |
| midpoint of constrained_pin_transition | 2.2565 | 0.17907 | -316.5 | -317.5 | +1.0 |
| midpoint of constrained_pin_transition | 2.2565 | 0.21116 | -317.0 | -317.5 | +0.5 |
| midpoint of constrained_pin_transition | 2.2565 | 0.27535 | -315.5 | -316.5 | +1.0 |
| midpoint of constrained_pin_transition | 2.2565 | 0.40372 | -309.8 | -310.5 | +0.7 |
| midpoint of constrained_pin_transition | 2.2565 | 0.51636 | -304.0 | -305.0 | +1.0 |
| midpoint of constrained_pin_transition | 2.2565 | 0.75093 | -291.8 | -292.5 | +0.7 |
| midpoint of constrained_pin_transition | 2.2565 | 1.0019 | -278.5 | -279.5 | +1.0 |
| midpoint of constrained_pin_transition | 2.2565 | 1.263 | -265.3 | -266.0 | +0.7 |
| midpoint of constrained_pin_transition | 2.2565 | 1.7546 | -240.8 | -241.5 | +0.7 |
| midpoint of constrained_pin_transition | 2.2565 | 2.5074 | -205.8 | -206.5 | +0.7 |
| midpoint of related_pin_transition | 0.0186 | 0.050694 | -9.7 | -9.0 | -0.7 |
| midpoint of related_pin_transition | 0.14697 | 0.050694 | -62.7 | -62.5 | -0.2 |
| midpoint of related_pin_transition | 0.24325 | 0.050694 | -93.5 | -93.0 | -0.5 |
| midpoint of related_pin_transition | 0.37163 | 0.050694 | -124.2 | -124.0 | -0.2 |
| midpoint of related_pin_transition | 0.51636 | 0.050694 | -151.0 | -151.0 | +0.0 |
| midpoint of related_pin_transition | 0.75093 | 0.050694 | -184.2 | -184.5 | +0.3 |
| midpoint of related_pin_transition | 1.0019 | 0.050694 | -212.2 | -212.0 | -0.2 |
| midpoint of related_pin_transition | 1.263 | 0.050694 | -236.2 | -235.5 | -0.7 |
| midpoint of related_pin_transition | 1.5037 | 0.050694 | -255.3 | -254.5 | -0.8 |
| midpoint of related_pin_transition | 2.0055 | 0.050694 | -289.0 | -288.0 | -1.0 |
| midpoint of related_pin_transition | 2.5074 | 0.050694 | -317.0 | -316.0 | -1.0 |
| midpoint of related_pin_transition | 0.0186 | 0.11488 | 10.0 | 10.5 | -0.5 |
| midpoint of related_pin_transition | 0.14697 | 0.11488 | -42.7 | -42.0 | -0.7 |
| midpoint of related_pin_transition | 0.24325 | 0.11488 | -74.7 | -74.0 | -0.7 |
| midpoint of related_pin_transition | 0.37163 | 0.11488 | -107.7 | -107.0 | -0.7 |
| midpoint of related_pin_transition | 0.51636 | 0.11488 | -137.2 | -137.0 | -0.2 |
| midpoint of related_pin_transition | 0.75093 | 0.11488 | -175.0 | -175.0 | +0.0 |
| midpoint of related_pin_transition | 1.0019 | 0.11488 | -207.2 | -207.0 | -0.2 |
| midpoint of related_pin_transition | 1.263 | 0.11488 | -234.7 | -235.0 | +0.3 |
| midpoint of related_pin_transition | 1.5037 | 0.11488 | -256.5 | -257.0 | +0.5 |
| midpoint of related_pin_transition | 2.0055 | 0.11488 | -295.3 | -295.5 | +0.2 |
| midpoint of related_pin_transition | 2.5074 | 0.11488 | -327.0 | -327.5 | +0.5 |
| midpoint of related_pin_transition | 0.0186 | 0.16302 | 22.2 | 22.0 | +0.2 |
| midpoint of related_pin_transition | 0.14697 | 0.16302 | -30.5 | -30.5 | -0.0 |
| midpoint of related_pin_transition | 0.24325 | 0.16302 | -63.0 | -63.0 | +0.0 |
| midpoint of related_pin_transition | 0.37163 | 0.16302 | -96.8 | -96.5 | -0.2 |
| midpoint of related_pin_transition | 0.51636 | 0.16302 | -127.8 | -127.5 | -0.2 |
| midpoint of related_pin_transition | 0.75093 | 0.16302 | -167.8 | -168.0 | +0.2 |
| midpoint of related_pin_transition | 1.0019 | 0.16302 | -202.2 | -202.0 | -0.2 |
| midpoint of related_pin_transition | 1.263 | 0.16302 | -232.2 | -232.0 | -0.2 |
| midpoint of related_pin_transition | 1.5037 | 0.16302 | -256.0 | -256.0 | +0.0 |
| midpoint of related_pin_transition | 2.0055 | 0.16302 | -298.2 | -298.5 | +0.2 |
| midpoint of related_pin_transition | 2.5074 | 0.16302 | -333.2 | -333.5 | +0.2 |
| midpoint of related_pin_transition | 0.0186 | 0.19511 | 29.2 | 29.0 | +0.2 |
| midpoint of related_pin_transition | 0.14697 | 0.19511 | -23.8 | -23.5 | -0.3 |
| midpoint of related_pin_transition | 0.24325 | 0.19511 | -56.3 | -56.0 | -0.3 |
| midpoint of related_pin_transition | 0.37163 | 0.19511 | -90.5 | -90.5 | -0.0 |
| midpoint of related_pin_transition | 0.51636 | 0.19511 | -122.0 | -122.0 | -0.0 |
| midpoint of related_pin_transition | 0.75093 | 0.19511 | -163.0 | -163.0 | -0.0 |
| midpoint of related_pin_transition | 1.0019 | 0.19511 | -198.5 | -198.5 | -0.0 |
| midpoint of related_pin_transition | 1.263 | 0.19511 | -229.5 | -229.5 | -0.0 |
| midpoint of related_pin_transition | 1.5037 | 0.19511 | -254.3 | -254.5 | +0.2 |
| midpoint of related_pin_transition | 2.0055 | 0.19511 | -298.3 | -298.5 | +0.2 |
| midpoint of related_pin_transition | 2.5074 | 0.19511 | -335.2 | -335.5 | +0.3 |
| midpoint of related_pin_transition | 0.0186 | 0.24325 | 38.2 | 38.5 | -0.3 |
| midpoint of related_pin_transition | 0.14697 | 0.24325 | -14.5 | -14.0 | -0.5 |
| midpoint of related_pin_transition | 0.24325 | 0.24325 | -47.3 | -47.0 | -0.3 |
| midpoint of related_pin_transition | 0.37163 | 0.24325 | -82.0 | -82.0 | -0.0 |
| midpoint of related_pin_transition | 0.51636 | 0.24325 | -114.0 | -114.0 | -0.0 |
| midpoint of related_pin_transition | 0.75093 | 0.24325 | -156.0 | -156.0 | -0.0 |
| midpoint of related_pin_transition | 1.0019 | 0.24325 | -192.8 | -192.5 | -0.3 |
| midpoint of related_pin_transition | 1.263 | 0.24325 | -224.8 | -225.0 | +0.2 |
| midpoint of related_pin_transition | 1.5037 | 0.24325 | -250.5 | -251.0 | +0.5 |
| midpoint of related_pin_transition | 2.0055 | 0.24325 | -296.8 | -297.0 | +0.2 |
| midpoint of related_pin_transition | 2.5074 | 0.24325 | -335.8 | -336.0 | +0.2 |
| midpoint of related_pin_transition | 0.0186 | 0.33954 | 53.8 | 54.5 | -0.7 |
| midpoint of related_pin_transition | 0.14697 | 0.33954 | 1.3 | 1.5 | -0.2 |
| midpoint of related_pin_transition | 0.24325 | 0.33954 | -32.0 | -31.5 | -0.5 |
| midpoint of related_pin_transition | 0.37163 | 0.33954 | -67.2 | -67.0 | -0.2 |
| midpoint of related_pin_transition | 0.51636 | 0.33954 | -100.2 | -99.5 | -0.7 |
| midpoint of related_pin_transition | 0.75093 | 0.33954 | -143.7 | -143.5 | -0.2 |
| midpoint of related_pin_transition | 1.0019 | 0.33954 | -182.0 | -181.5 | -0.5 |
| midpoint of related_pin_transition | 1.263 | 0.33954 | -215.5 | -215.5 | +0.0 |
| midpoint of related_pin_transition | 1.5037 | 0.33954 | -242.7 | -243.0 | +0.3 |
| midpoint of related_pin_transition | 2.0055 | 0.33954 | -292.0 | -292.0 | +0.0 |
| midpoint of related_pin_transition | 2.5074 | 0.33954 | -333.2 | -333.5 | +0.3 |
| midpoint of related_pin_transition | 0.0186 | 0.46004 | 70.5 | 71.0 | -0.5 |
| midpoint of related_pin_transition | 0.14697 | 0.46004 | 18.0 | 18.0 | -0.0 |
| midpoint of related_pin_transition | 0.24325 | 0.46004 | -15.5 | -15.0 | -0.5 |
| midpoint of related_pin_transition | 0.37163 | 0.46004 | -51.2 | -51.0 | -0.2 |
| midpoint of related_pin_transition | 0.51636 | 0.46004 | -85.0 | -84.5 | -0.5 |
| midpoint of related_pin_transition | 0.75093 | 0.46004 | -129.8 | -129.5 | -0.2 |
| midpoint of related_pin_transition | 1.0019 | 0.46004 | -169.5 | -169.0 | -0.5 |
| midpoint of related_pin_transition | 1.263 | 0.46004 | -204.8 | -204.5 | -0.2 |
| midpoint of related_pin_transition | 1.5037 | 0.46004 | -233.2 | -233.0 | -0.2 |
| midpoint of related_pin_transition | 2.0055 | 0.46004 | -285.0 | -285.0 | +0.0 |
| midpoint of related_pin_transition | 2.5074 | 0.46004 | -328.8 | -329.0 | +0.2 |
| midpoint of related_pin_transition | 0.0186 | 0.63365 | 89.8 | 90.5 | -0.7 |
| midpoint of related_pin_transition | 0.14697 | 0.63365 | 37.3 | 38.0 | -0.7 |
| midpoint of related_pin_transition | 0.24325 | 0.63365 | 3.8 | 4.5 | -0.7 |
| midpoint of related_pin_transition | 0.37163 | 0.63365 | -32.7 | -32.0 | -0.7 |
| midpoint of related_pin_transition | 0.51636 | 0.63365 | -67.0 | -66.5 | -0.5 |
| midpoint of related_pin_transition | 0.75093 | 0.63365 | -112.7 | -112.5 | -0.2 |
| midpoint of related_pin_transition | 1.0019 | 0.63365 | -154.0 | -153.5 | -0.5 |
| midpoint of related_pin_transition | 1.263 | 0.63365 | -190.7 | -190.5 | -0.2 |
| midpoint of related_pin_transition | 1.5037 | 0.63365 | -220.5 | -220.5 | +0.0 |
| midpoint of related_pin_transition | 2.0055 | 0.63365 | -274.7 | -274.5 | -0.2 |
| midpoint of related_pin_transition | 2.5074 | 0.63365 | -321.0 | -321.0 | +0.0 |
| midpoint of related_pin_transition | 0.0186 | 0.87641 | 112.7 | 113.0 | -0.3 |
| midpoint of related_pin_transition | 0.14697 | 0.87641 | 60.2 | 60.5 | -0.3 |
| midpoint of related_pin_transition | 0.24325 | 0.87641 | 26.7 | 27.0 | -0.3 |
| midpoint of related_pin_transition | 0.37163 | 0.87641 | -10.3 | -10.0 | -0.3 |
| midpoint of related_pin_transition | 0.51636 | 0.87641 | -45.3 | -44.5 | -0.8 |
| midpoint of related_pin_transition | 0.75093 | 0.87641 | -92.3 | -92.0 | -0.3 |
| midpoint of related_pin_transition | 1.0019 | 0.87641 | -134.5 | -134.5 | -0.0 |
| midpoint of related_pin_transition | 1.263 | 0.87641 | -172.8 | -172.5 | -0.3 |
| midpoint of related_pin_transition | 1.5037 | 0.87641 | -204.0 | -204.0 | -0.0 |
| midpoint of related_pin_transition | 2.0055 | 0.87641 | -260.8 | -260.5 | -0.3 |
| midpoint of related_pin_transition | 2.5074 | 0.87641 | -309.5 | -309.5 | -0.0 |
| midpoint of related_pin_transition | 0.0186 | 1.1324 | 133.0 | 133.0 | -0.0 |
| midpoint of related_pin_transition | 0.14697 | 1.1324 | 80.5 | 81.0 | -0.5 |
| midpoint of related_pin_transition | 0.24325 | 1.1324 | 47.0 | 47.5 | -0.5 |
| midpoint of related_pin_transition | 0.37163 | 1.1324 | 10.0 | 10.0 | -0.0 |
| midpoint of related_pin_transition | 0.51636 | 1.1324 | -25.5 | -25.0 | -0.5 |
| midpoint of related_pin_transition | 0.75093 | 1.1324 | -73.3 | -73.0 | -0.3 |
| midpoint of related_pin_transition | 1.0019 | 1.1324 | -116.5 | -116.5 | -0.0 |
| midpoint of related_pin_transition | 1.263 | 1.1324 | -155.8 | -155.5 | -0.3 |
| midpoint of related_pin_transition | 1.5037 | 1.1324 | -188.0 | -188.0 | -0.0 |
| midpoint of related_pin_transition | 2.0055 | 1.1324 | -246.5 | -246.5 | -0.0 |
| midpoint of related_pin_transition | 2.5074 | 1.1324 | -297.3 | -297.0 | -0.3 |
| midpoint of related_pin_transition | 0.0186 | 1.5088 | 158.0 | 158.5 | -0.5 |
| midpoint of related_pin_transition | 0.14697 | 1.5088 | 105.8 | 106.5 | -0.8 |
| midpoint of related_pin_transition | 0.24325 | 1.5088 | 72.2 | 73.0 | -0.8 |
| midpoint of related_pin_transition | 0.37163 | 1.5088 | 35.0 | 35.5 | -0.5 |
| midpoint of related_pin_transition | 0.51636 | 1.5088 | -0.5 | 0.0 | -0.5 |
| midpoint of related_pin_transition | 0.75093 | 1.5088 | -49.0 | -48.5 | -0.5 |
| midpoint of related_pin_transition | 1.0019 | 1.5088 | -93.2 | -93.0 | -0.2 |
| midpoint of related_pin_transition | 1.263 | 1.5088 | -133.2 | -133.0 | -0.2 |
| midpoint of related_pin_transition | 1.5037 | 1.5088 | -166.2 | -166.0 | -0.2 |
| midpoint of related_pin_transition | 2.0055 | 1.5088 | -226.8 | -226.5 | -0.2 |
| midpoint of related_pin_transition | 2.5074 | 1.5088 | -279.2 | -279.0 | -0.2 |
| midpoint of related_pin_transition | 0.0186 | 2.131 | 193.0 | 194.0 | -1.0 |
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
Worst midpoint of constrained_pin_transition +1.5 ps at constrained_pin_transition 1.7546, related_pin_transition 0.21116.
Worst midpoint of related_pin_transition -1.0 ps at constrained_pin_transition 2.5074, related_pin_transition 0.050694.
