# Constraint grids of sky130_fd_sc_hd__dfrtp_4

Made by `ocflop judge --kit sky130 --data data/sky130/tt_025C_1v80.csv.gz --previous build/judge/previous_sky130.md --report reports/sky130/constraint_midpoints.md --write-kit --jobs 2` at commit c10e4f9 on 2026-12-22.

The grids are the kit file's frozen structure, as placed by `ocflop midpoints`, and their entries are those of the build's data. Each round bisects every cell centre and the midpoint of every interval on every grid line, bracketed by the earlier report's value there, and compares each with what STA reads there, bilinear interpolation of the grid. A point "midpoint of X" halves an interval of the slew X on a grid line of the other slew. A grid with a point more than 2 ps off is mended by the refinement's rule: where the table was scanned, a neighbouring point of the interval that misses moves to a scanned slew inside it when the scans allow, and otherwise the interval gains a point (its midpoint, without scans) while its axis holds fewer than 13 points. The next round judges the new grid. Times are in ps and slews in ns. The difference is the interpolated value less the simulated one.

### Cost

| stage | searches | transients |
|---|---|---|
| round 1 | 823 | 4482 |
| all | 823 | 4482 |

## DR-QR: setup_rising rise_constraint

### Round 1, 9 x 9

related_pin_transition: 0.01, 0.075333, 0.14067, 0.23867, 0.36933, 0.5, 0.75, 1.125, 1.5

constrained_pin_transition: 0.01, 0.108, 0.206, 0.33667, 0.5, 0.625, 0.875, 1.125, 1.5

Worst cell centre -1.1 ps at related_pin_transition 0.0426665, constrained_pin_transition 1.3125.
Worst midpoint of related_pin_transition +1.5 ps at related_pin_transition 0.042666, constrained_pin_transition 0.01.
Worst midpoint of constrained_pin_transition -1.3 ps at related_pin_transition 0.5, constrained_pin_transition 0.059.

0 of 64 centres and 0 of 144 midpoints on grid lines lie more than 2 ps from interpolation.

### Final grid, 9 x 9

| point | related_pin_transition | constrained_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|---|
| centre | 0.0426665 | 0.059 | 77.0 | 76.5 | +0.5 |
| centre | 0.0426665 | 0.157 | 107.0 | 106.5 | +0.5 |
| centre | 0.0426665 | 0.271335 | 134.1 | 134.5 | -0.4 |
| centre | 0.0426665 | 0.418335 | 160.8 | 161.5 | -0.8 |
| centre | 0.0426665 | 0.5625 | 181.6 | 181.5 | +0.1 |
| centre | 0.0426665 | 0.75 | 201.6 | 202.5 | -0.9 |
| centre | 0.0426665 | 1 | 222.5 | 223.0 | -0.5 |
| centre | 0.0426665 | 1.3125 | 240.4 | 241.5 | -1.1 |
| centre | 0.1080015 | 0.059 | 57.4 | 57.5 | -0.1 |
| centre | 0.1080015 | 0.157 | 87.2 | 87.0 | +0.2 |
| centre | 0.1080015 | 0.271335 | 113.6 | 113.5 | +0.1 |
| centre | 0.1080015 | 0.418335 | 139.4 | 139.5 | -0.1 |
| centre | 0.1080015 | 0.5625 | 159.6 | 159.0 | +0.6 |
| centre | 0.1080015 | 0.75 | 179.0 | 179.0 | +0.0 |
| centre | 0.1080015 | 1 | 199.4 | 199.0 | +0.4 |
| centre | 0.1080015 | 1.3125 | 216.8 | 217.0 | -0.2 |
| centre | 0.18967 | 0.059 | 42.7 | 43.0 | -0.3 |
| centre | 0.18967 | 0.157 | 72.2 | 72.0 | +0.2 |
| centre | 0.18967 | 0.271335 | 97.6 | 97.5 | +0.1 |
| centre | 0.18967 | 0.418335 | 122.1 | 122.0 | +0.1 |
| centre | 0.18967 | 0.5625 | 141.4 | 140.5 | +0.9 |
| centre | 0.18967 | 0.75 | 159.9 | 159.5 | +0.4 |
| centre | 0.18967 | 1 | 179.2 | 178.5 | +0.8 |
| centre | 0.18967 | 1.3125 | 195.8 | 195.5 | +0.2 |
| centre | 0.304 | 0.059 | 30.1 | 30.5 | -0.4 |
| centre | 0.304 | 0.157 | 59.2 | 59.5 | -0.2 |
| centre | 0.304 | 0.271335 | 84.0 | 84.5 | -0.5 |
| centre | 0.304 | 0.418335 | 107.6 | 107.5 | +0.1 |
| centre | 0.304 | 0.5625 | 126.0 | 125.5 | +0.5 |
| centre | 0.304 | 0.75 | 143.6 | 143.5 | +0.1 |
| centre | 0.304 | 1 | 162.0 | 161.5 | +0.5 |
| centre | 0.304 | 1.3125 | 177.4 | 177.0 | +0.4 |
| centre | 0.434665 | 0.059 | 20.9 | 22.0 | -1.1 |
| centre | 0.434665 | 0.157 | 49.6 | 50.0 | -0.4 |
| centre | 0.434665 | 0.271335 | 74.0 | 74.5 | -0.5 |
| centre | 0.434665 | 0.418335 | 97.1 | 97.5 | -0.4 |
| centre | 0.434665 | 0.5625 | 115.0 | 115.0 | +0.0 |
| centre | 0.434665 | 0.75 | 132.0 | 132.5 | -0.5 |
| centre | 0.434665 | 1 | 149.6 | 150.0 | -0.4 |
| centre | 0.434665 | 1.3125 | 164.2 | 164.5 | -0.2 |
| centre | 0.625 | 0.059 | 13.4 | 14.0 | -0.6 |
| centre | 0.625 | 0.157 | 41.6 | 41.5 | +0.1 |
| centre | 0.625 | 0.271335 | 65.8 | 66.0 | -0.2 |
| centre | 0.625 | 0.418335 | 88.6 | 88.5 | +0.1 |
| centre | 0.625 | 0.5625 | 106.1 | 105.5 | +0.6 |
| centre | 0.625 | 0.75 | 122.6 | 122.5 | +0.1 |
| centre | 0.625 | 1 | 139.6 | 139.5 | +0.1 |
| centre | 0.625 | 1.3125 | 153.8 | 154.0 | -0.2 |
| centre | 0.9375 | 0.059 | 8.0 | 8.0 | -0.0 |
| centre | 0.9375 | 0.157 | 35.6 | 35.5 | +0.1 |
| centre | 0.9375 | 0.271335 | 59.5 | 59.5 | +0.0 |
| centre | 0.9375 | 0.418335 | 82.1 | 82.0 | +0.1 |
| centre | 0.9375 | 0.5625 | 99.2 | 98.5 | +0.8 |
| centre | 0.9375 | 0.75 | 115.4 | 115.0 | +0.4 |
| centre | 0.9375 | 1 | 131.9 | 131.5 | +0.4 |
| centre | 0.9375 | 1.3125 | 145.4 | 145.0 | +0.4 |
| centre | 1.3125 | 0.059 | 8.1 | 8.5 | -0.4 |
| centre | 1.3125 | 0.157 | 35.1 | 35.5 | -0.4 |
| centre | 1.3125 | 0.271335 | 58.8 | 59.0 | -0.2 |
| centre | 1.3125 | 0.418335 | 81.2 | 81.5 | -0.2 |
| centre | 1.3125 | 0.5625 | 98.1 | 98.0 | +0.1 |
| centre | 1.3125 | 0.75 | 114.0 | 114.0 | +0.0 |
| centre | 1.3125 | 1 | 130.1 | 130.0 | +0.1 |
| centre | 1.3125 | 1.3125 | 143.2 | 143.5 | -0.2 |
| midpoint of related_pin_transition | 0.042666 | 0.01 | 60.5 | 59.0 | +1.5 |
| midpoint of related_pin_transition | 0.042666 | 0.108 | 93.5 | 92.5 | +1.0 |
| midpoint of related_pin_transition | 0.042666 | 0.206 | 120.5 | 119.5 | +1.0 |
| midpoint of related_pin_transition | 0.042666 | 0.33667 | 147.8 | 147.5 | +0.3 |
| midpoint of related_pin_transition | 0.042666 | 0.5 | 173.8 | 173.5 | +0.3 |
| midpoint of related_pin_transition | 0.042666 | 0.625 | 189.5 | 189.0 | +0.5 |
| midpoint of related_pin_transition | 0.042666 | 0.875 | 213.8 | 213.5 | +0.3 |
| midpoint of related_pin_transition | 0.042666 | 1.125 | 231.3 | 231.0 | +0.3 |
| midpoint of related_pin_transition | 0.042666 | 1.5 | 249.5 | 249.5 | +0.0 |
| midpoint of related_pin_transition | 0.108 | 0.01 | 40.8 | 39.5 | +1.3 |
| midpoint of related_pin_transition | 0.108 | 0.108 | 74.0 | 73.0 | +1.0 |
| midpoint of related_pin_transition | 0.108 | 0.206 | 100.5 | 99.5 | +1.0 |
| midpoint of related_pin_transition | 0.108 | 0.33667 | 126.8 | 126.0 | +0.8 |
| midpoint of related_pin_transition | 0.108 | 0.5 | 152.0 | 151.0 | +1.0 |
| midpoint of related_pin_transition | 0.108 | 0.625 | 167.3 | 166.0 | +1.3 |
| midpoint of related_pin_transition | 0.108 | 0.875 | 190.8 | 190.0 | +0.8 |
| midpoint of related_pin_transition | 0.108 | 1.125 | 208.0 | 207.0 | +1.0 |
| midpoint of related_pin_transition | 0.108 | 1.5 | 225.5 | 224.5 | +1.0 |
| midpoint of related_pin_transition | 0.18967 | 0.01 | 26.0 | 25.0 | +1.0 |
| midpoint of related_pin_transition | 0.18967 | 0.108 | 59.5 | 58.5 | +1.0 |
| midpoint of related_pin_transition | 0.18967 | 0.206 | 85.0 | 84.0 | +1.0 |
| midpoint of related_pin_transition | 0.18967 | 0.33667 | 110.2 | 109.0 | +1.2 |
| midpoint of related_pin_transition | 0.18967 | 0.5 | 134.0 | 133.0 | +1.0 |
| midpoint of related_pin_transition | 0.18967 | 0.625 | 148.8 | 147.5 | +1.2 |
| midpoint of related_pin_transition | 0.18967 | 0.875 | 171.0 | 169.5 | +1.5 |
| midpoint of related_pin_transition | 0.18967 | 1.125 | 187.5 | 186.0 | +1.5 |
| midpoint of related_pin_transition | 0.18967 | 1.5 | 204.0 | 202.5 | +1.5 |
| midpoint of related_pin_transition | 0.304 | 0.01 | 13.5 | 13.0 | +0.5 |
| midpoint of related_pin_transition | 0.304 | 0.108 | 46.8 | 46.0 | +0.8 |
| midpoint of related_pin_transition | 0.304 | 0.206 | 71.8 | 71.0 | +0.8 |
| midpoint of related_pin_transition | 0.304 | 0.33667 | 96.2 | 95.5 | +0.8 |
| midpoint of related_pin_transition | 0.304 | 0.5 | 119.0 | 118.5 | +0.5 |
| midpoint of related_pin_transition | 0.304 | 0.625 | 133.0 | 132.0 | +1.0 |
| midpoint of related_pin_transition | 0.304 | 0.875 | 154.2 | 153.5 | +0.8 |
| midpoint of related_pin_transition | 0.304 | 1.125 | 169.8 | 168.5 | +1.2 |
| midpoint of related_pin_transition | 0.304 | 1.5 | 185.0 | 184.0 | +1.0 |
| midpoint of related_pin_transition | 0.43466 | 0.01 | 4.5 | 4.0 | +0.5 |
| midpoint of related_pin_transition | 0.43466 | 0.108 | 37.3 | 37.0 | +0.3 |
| midpoint of related_pin_transition | 0.43466 | 0.206 | 62.0 | 61.5 | +0.5 |
| midpoint of related_pin_transition | 0.43466 | 0.33667 | 86.0 | 86.0 | +0.0 |
| midpoint of related_pin_transition | 0.43466 | 0.5 | 108.3 | 108.0 | +0.3 |
| midpoint of related_pin_transition | 0.43466 | 0.625 | 121.8 | 121.5 | +0.3 |
| midpoint of related_pin_transition | 0.43466 | 0.875 | 142.3 | 142.0 | +0.3 |
| midpoint of related_pin_transition | 0.43466 | 1.125 | 157.0 | 156.5 | +0.5 |
| midpoint of related_pin_transition | 0.43466 | 1.5 | 171.5 | 171.0 | +0.5 |
| midpoint of related_pin_transition | 0.625 | 0.01 | -2.8 | -3.5 | +0.8 |
| midpoint of related_pin_transition | 0.625 | 0.108 | 29.5 | 28.5 | +1.0 |
| midpoint of related_pin_transition | 0.625 | 0.206 | 53.8 | 53.0 | +0.8 |
| midpoint of related_pin_transition | 0.625 | 0.33667 | 77.8 | 77.0 | +0.8 |
| midpoint of related_pin_transition | 0.625 | 0.5 | 99.5 | 98.5 | +1.0 |
| midpoint of related_pin_transition | 0.625 | 0.625 | 112.8 | 112.0 | +0.8 |
| midpoint of related_pin_transition | 0.625 | 0.875 | 132.5 | 131.5 | +1.0 |
| midpoint of related_pin_transition | 0.625 | 1.125 | 146.8 | 146.0 | +0.8 |
| midpoint of related_pin_transition | 0.625 | 1.5 | 160.8 | 160.0 | +0.8 |
| midpoint of related_pin_transition | 0.9375 | 0.01 | -7.8 | -8.5 | +0.8 |
| midpoint of related_pin_transition | 0.9375 | 0.108 | 23.8 | 23.0 | +0.8 |
| midpoint of related_pin_transition | 0.9375 | 0.206 | 47.5 | 46.5 | +1.0 |
| midpoint of related_pin_transition | 0.9375 | 0.33667 | 71.5 | 70.5 | +1.0 |
| midpoint of related_pin_transition | 0.9375 | 0.5 | 92.8 | 92.0 | +0.8 |
| midpoint of related_pin_transition | 0.9375 | 0.625 | 105.8 | 104.5 | +1.2 |
| midpoint of related_pin_transition | 0.9375 | 0.875 | 125.0 | 124.0 | +1.0 |
| midpoint of related_pin_transition | 0.9375 | 1.125 | 138.8 | 137.5 | +1.2 |
| midpoint of related_pin_transition | 0.9375 | 1.5 | 152.0 | 151.0 | +1.0 |
| midpoint of related_pin_transition | 1.3125 | 0.01 | -7.2 | -8.0 | +0.8 |
| midpoint of related_pin_transition | 1.3125 | 0.108 | 23.5 | 23.0 | +0.5 |
| midpoint of related_pin_transition | 1.3125 | 0.206 | 46.8 | 46.5 | +0.2 |
| midpoint of related_pin_transition | 1.3125 | 0.33667 | 70.8 | 70.0 | +0.8 |
| midpoint of related_pin_transition | 1.3125 | 0.5 | 91.8 | 91.5 | +0.2 |
| midpoint of related_pin_transition | 1.3125 | 0.625 | 104.5 | 104.0 | +0.5 |
| midpoint of related_pin_transition | 1.3125 | 0.875 | 123.5 | 123.0 | +0.5 |
| midpoint of related_pin_transition | 1.3125 | 1.125 | 136.8 | 136.0 | +0.8 |
| midpoint of related_pin_transition | 1.3125 | 1.5 | 149.8 | 149.0 | +0.8 |
| midpoint of constrained_pin_transition | 0.01 | 0.059 | 89.0 | 90.0 | -1.0 |
| midpoint of constrained_pin_transition | 0.075333 | 0.059 | 65.0 | 66.0 | -1.0 |
| midpoint of constrained_pin_transition | 0.14067 | 0.059 | 49.7 | 50.5 | -0.8 |
| midpoint of constrained_pin_transition | 0.23867 | 0.059 | 35.8 | 37.0 | -1.2 |
| midpoint of constrained_pin_transition | 0.36933 | 0.059 | 24.5 | 25.5 | -1.0 |
| midpoint of constrained_pin_transition | 0.5 | 0.059 | 17.2 | 18.5 | -1.3 |
| midpoint of constrained_pin_transition | 0.75 | 0.059 | 9.5 | 10.5 | -1.0 |
| midpoint of constrained_pin_transition | 1.125 | 0.059 | 6.5 | 7.5 | -1.0 |
| midpoint of constrained_pin_transition | 1.5 | 0.059 | 9.7 | 11.0 | -1.3 |
| midpoint of constrained_pin_transition | 0.01 | 0.157 | 119.0 | 119.5 | -0.5 |
| midpoint of constrained_pin_transition | 0.075333 | 0.157 | 95.0 | 96.0 | -1.0 |
| midpoint of constrained_pin_transition | 0.14067 | 0.157 | 79.5 | 80.0 | -0.5 |
| midpoint of constrained_pin_transition | 0.23867 | 0.157 | 65.0 | 66.0 | -1.0 |
| midpoint of constrained_pin_transition | 0.36933 | 0.157 | 53.5 | 54.5 | -1.0 |
| midpoint of constrained_pin_transition | 0.5 | 0.157 | 45.8 | 46.5 | -0.8 |
| midpoint of constrained_pin_transition | 0.75 | 0.157 | 37.5 | 38.5 | -1.0 |
| midpoint of constrained_pin_transition | 1.125 | 0.157 | 33.8 | 34.5 | -0.8 |
| midpoint of constrained_pin_transition | 1.5 | 0.157 | 36.5 | 37.5 | -1.0 |
| midpoint of constrained_pin_transition | 0.01 | 0.27133 | 146.2 | 147.0 | -0.8 |
| midpoint of constrained_pin_transition | 0.075333 | 0.27133 | 122.0 | 123.0 | -1.0 |
| midpoint of constrained_pin_transition | 0.14067 | 0.27133 | 105.2 | 106.0 | -0.8 |
| midpoint of constrained_pin_transition | 0.23867 | 0.27133 | 90.0 | 91.0 | -1.0 |
| midpoint of constrained_pin_transition | 0.36933 | 0.27133 | 78.0 | 79.0 | -1.0 |
| midpoint of constrained_pin_transition | 0.5 | 0.27133 | 70.0 | 71.0 | -1.0 |
| midpoint of constrained_pin_transition | 0.75 | 0.27133 | 61.5 | 62.5 | -1.0 |
| midpoint of constrained_pin_transition | 1.125 | 0.27133 | 57.5 | 58.5 | -1.0 |
| midpoint of constrained_pin_transition | 1.5 | 0.27133 | 60.0 | 61.0 | -1.0 |
| midpoint of constrained_pin_transition | 0.01 | 0.41834 | 173.0 | 174.0 | -1.0 |
| midpoint of constrained_pin_transition | 0.075333 | 0.41834 | 148.5 | 149.5 | -1.0 |
| midpoint of constrained_pin_transition | 0.14067 | 0.41834 | 130.3 | 131.0 | -0.7 |
| midpoint of constrained_pin_transition | 0.23867 | 0.41834 | 114.0 | 115.0 | -1.0 |
| midpoint of constrained_pin_transition | 0.36933 | 0.41834 | 101.3 | 102.0 | -0.7 |
| midpoint of constrained_pin_transition | 0.5 | 0.41834 | 93.0 | 94.0 | -1.0 |
| midpoint of constrained_pin_transition | 0.75 | 0.41834 | 84.3 | 85.0 | -0.7 |
| midpoint of constrained_pin_transition | 1.125 | 0.41834 | 80.0 | 81.0 | -1.0 |
| midpoint of constrained_pin_transition | 1.5 | 0.41834 | 82.5 | 83.5 | -1.0 |
| midpoint of constrained_pin_transition | 0.01 | 0.5625 | 194.0 | 194.5 | -0.5 |
| midpoint of constrained_pin_transition | 0.075333 | 0.5625 | 169.2 | 169.5 | -0.2 |
| midpoint of constrained_pin_transition | 0.14067 | 0.5625 | 150.0 | 150.5 | -0.5 |
| midpoint of constrained_pin_transition | 0.23867 | 0.5625 | 132.8 | 133.0 | -0.2 |
| midpoint of constrained_pin_transition | 0.36933 | 0.5625 | 119.2 | 119.5 | -0.2 |
| midpoint of constrained_pin_transition | 0.5 | 0.5625 | 110.8 | 111.0 | -0.2 |
| midpoint of constrained_pin_transition | 0.75 | 0.5625 | 101.5 | 102.0 | -0.5 |
| midpoint of constrained_pin_transition | 1.125 | 0.5625 | 97.0 | 97.5 | -0.5 |
| midpoint of constrained_pin_transition | 1.5 | 0.5625 | 99.2 | 99.5 | -0.2 |
| midpoint of constrained_pin_transition | 0.01 | 0.75 | 214.2 | 215.0 | -0.8 |
| midpoint of constrained_pin_transition | 0.075333 | 0.75 | 189.0 | 190.0 | -1.0 |
| midpoint of constrained_pin_transition | 0.14067 | 0.75 | 169.0 | 170.0 | -1.0 |
| midpoint of constrained_pin_transition | 0.23867 | 0.75 | 150.8 | 151.5 | -0.8 |
| midpoint of constrained_pin_transition | 0.36933 | 0.75 | 136.5 | 137.5 | -1.0 |
| midpoint of constrained_pin_transition | 0.5 | 0.75 | 127.5 | 128.5 | -1.0 |
| midpoint of constrained_pin_transition | 0.75 | 0.75 | 117.8 | 118.5 | -0.8 |
| midpoint of constrained_pin_transition | 1.125 | 0.75 | 113.0 | 114.0 | -1.0 |
| midpoint of constrained_pin_transition | 1.5 | 0.75 | 115.0 | 116.0 | -1.0 |
| midpoint of constrained_pin_transition | 0.01 | 1 | 235.2 | 236.0 | -0.8 |
| midpoint of constrained_pin_transition | 0.075333 | 1 | 209.8 | 210.5 | -0.8 |
| midpoint of constrained_pin_transition | 0.14067 | 1 | 189.0 | 189.5 | -0.5 |
| midpoint of constrained_pin_transition | 0.23867 | 1 | 169.5 | 170.0 | -0.5 |
| midpoint of constrained_pin_transition | 0.36933 | 1 | 154.5 | 155.0 | -0.5 |
| midpoint of constrained_pin_transition | 0.5 | 1 | 144.8 | 145.5 | -0.8 |
| midpoint of constrained_pin_transition | 0.75 | 1 | 134.5 | 135.0 | -0.5 |
| midpoint of constrained_pin_transition | 1.125 | 1 | 129.2 | 130.0 | -0.8 |
| midpoint of constrained_pin_transition | 1.5 | 1 | 131.0 | 131.5 | -0.5 |
| midpoint of constrained_pin_transition | 0.01 | 1.3125 | 253.2 | 254.5 | -1.2 |
| midpoint of constrained_pin_transition | 0.075333 | 1.3125 | 227.5 | 228.5 | -1.0 |
| midpoint of constrained_pin_transition | 0.14067 | 1.3125 | 206.0 | 207.0 | -1.0 |
| midpoint of constrained_pin_transition | 0.23867 | 1.3125 | 185.5 | 186.5 | -1.0 |
| midpoint of constrained_pin_transition | 0.36933 | 1.3125 | 169.2 | 170.5 | -1.2 |
| midpoint of constrained_pin_transition | 0.5 | 1.3125 | 159.2 | 160.5 | -1.2 |
| midpoint of constrained_pin_transition | 0.75 | 1.3125 | 148.2 | 149.5 | -1.2 |
| midpoint of constrained_pin_transition | 1.125 | 1.3125 | 142.5 | 143.5 | -1.0 |
| midpoint of constrained_pin_transition | 1.5 | 1.3125 | 144.0 | 145.0 | -1.0 |

Worst cell centre -1.1 ps at related_pin_transition 0.0426665, constrained_pin_transition 1.3125.
Worst midpoint of related_pin_transition +1.5 ps at related_pin_transition 0.042666, constrained_pin_transition 0.01.
Worst midpoint of constrained_pin_transition -1.3 ps at related_pin_transition 0.5, constrained_pin_transition 0.059.

## DR-QF: hold_rising rise_constraint

### Round 1, 8 x 8

related_pin_transition: 0.01, 0.075333, 0.14067, 0.27133, 0.5, 0.75, 1.125, 1.5

constrained_pin_transition: 0.01, 0.108, 0.206, 0.33667, 0.5, 0.75, 1.125, 1.5

Worst cell centre +0.9 ps at related_pin_transition 0.0426665, constrained_pin_transition 0.9375.
Worst midpoint of related_pin_transition -1.7 ps at related_pin_transition 0.38567, constrained_pin_transition 1.5.
Worst midpoint of constrained_pin_transition +1.8 ps at related_pin_transition 0.14067, constrained_pin_transition 0.9375.

0 of 49 centres and 0 of 112 midpoints on grid lines lie more than 2 ps from interpolation.

### Final grid, 8 x 8

| point | related_pin_transition | constrained_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|---|
| centre | 0.0426665 | 0.059 | -45.2 | -45.5 | +0.2 |
| centre | 0.0426665 | 0.157 | -73.9 | -74.0 | +0.1 |
| centre | 0.0426665 | 0.271335 | -97.4 | -97.0 | -0.4 |
| centre | 0.0426665 | 0.418335 | -119.0 | -119.0 | +0.0 |
| centre | 0.0426665 | 0.625 | -140.1 | -140.5 | +0.4 |
| centre | 0.0426665 | 0.9375 | -160.6 | -161.5 | +0.9 |
| centre | 0.0426665 | 1.3125 | -175.0 | -175.0 | +0.0 |
| centre | 0.1080015 | 0.059 | -30.0 | -30.5 | +0.5 |
| centre | 0.1080015 | 0.157 | -58.4 | -59.0 | +0.6 |
| centre | 0.1080015 | 0.271335 | -81.4 | -81.5 | +0.1 |
| centre | 0.1080015 | 0.418335 | -102.5 | -102.5 | +0.0 |
| centre | 0.1080015 | 0.625 | -123.0 | -123.5 | +0.5 |
| centre | 0.1080015 | 0.9375 | -142.9 | -143.5 | +0.6 |
| centre | 0.1080015 | 1.3125 | -157.0 | -157.0 | +0.0 |
| centre | 0.206 | 0.059 | -16.6 | -17.0 | +0.4 |
| centre | 0.206 | 0.157 | -44.8 | -45.0 | +0.2 |
| centre | 0.206 | 0.271335 | -67.4 | -67.5 | +0.1 |
| centre | 0.206 | 0.418335 | -88.1 | -88.0 | -0.1 |
| centre | 0.206 | 0.625 | -108.2 | -108.0 | -0.2 |
| centre | 0.206 | 0.9375 | -127.6 | -128.0 | +0.4 |
| centre | 0.206 | 1.3125 | -141.4 | -141.0 | -0.4 |
| centre | 0.385665 | 0.059 | -2.4 | -2.5 | +0.1 |
| centre | 0.385665 | 0.157 | -30.1 | -30.0 | -0.1 |
| centre | 0.385665 | 0.271335 | -52.5 | -52.0 | -0.5 |
| centre | 0.385665 | 0.418335 | -72.9 | -72.5 | -0.4 |
| centre | 0.385665 | 0.625 | -92.6 | -92.5 | -0.1 |
| centre | 0.385665 | 0.9375 | -111.8 | -111.5 | -0.2 |
| centre | 0.385665 | 1.3125 | -125.2 | -124.5 | -0.7 |
| centre | 0.625 | 0.059 | 8.0 | 7.5 | +0.5 |
| centre | 0.625 | 0.157 | -19.1 | -19.0 | -0.1 |
| centre | 0.625 | 0.271335 | -41.4 | -41.5 | +0.1 |
| centre | 0.625 | 0.418335 | -61.8 | -62.0 | +0.3 |
| centre | 0.625 | 0.625 | -81.2 | -81.5 | +0.2 |
| centre | 0.625 | 0.9375 | -100.1 | -101.0 | +0.9 |
| centre | 0.625 | 1.3125 | -113.5 | -113.5 | +0.0 |
| centre | 0.9375 | 0.059 | 12.6 | 12.5 | +0.1 |
| centre | 0.9375 | 0.157 | -14.0 | -13.5 | -0.5 |
| centre | 0.9375 | 0.271335 | -36.1 | -36.0 | -0.1 |
| centre | 0.9375 | 0.418335 | -56.6 | -56.5 | -0.1 |
| centre | 0.9375 | 0.625 | -76.2 | -76.5 | +0.2 |
| centre | 0.9375 | 0.9375 | -95.0 | -95.5 | +0.5 |
| centre | 0.9375 | 1.3125 | -108.2 | -108.0 | -0.2 |
| centre | 1.3125 | 0.059 | 11.8 | 11.0 | +0.8 |
| centre | 1.3125 | 0.157 | -14.4 | -14.5 | +0.1 |
| centre | 1.3125 | 0.271335 | -36.4 | -37.0 | +0.6 |
| centre | 1.3125 | 0.418335 | -57.0 | -57.5 | +0.5 |
| centre | 1.3125 | 0.625 | -76.8 | -77.0 | +0.2 |
| centre | 1.3125 | 0.9375 | -95.5 | -96.0 | +0.5 |
| centre | 1.3125 | 1.3125 | -108.8 | -109.0 | +0.2 |
| midpoint of related_pin_transition | 0.042666 | 0.01 | -28.8 | -27.5 | -1.3 |
| midpoint of related_pin_transition | 0.042666 | 0.108 | -61.8 | -61.0 | -0.8 |
| midpoint of related_pin_transition | 0.042666 | 0.206 | -86.0 | -85.0 | -1.0 |
| midpoint of related_pin_transition | 0.042666 | 0.33667 | -108.8 | -107.5 | -1.3 |
| midpoint of related_pin_transition | 0.042666 | 0.5 | -129.3 | -128.5 | -0.8 |
| midpoint of related_pin_transition | 0.042666 | 0.75 | -151.0 | -150.0 | -1.0 |
| midpoint of related_pin_transition | 0.042666 | 1.125 | -170.3 | -169.5 | -0.8 |
| midpoint of related_pin_transition | 0.042666 | 1.5 | -179.8 | -179.0 | -0.8 |
| midpoint of related_pin_transition | 0.108 | 0.01 | -13.5 | -13.0 | -0.5 |
| midpoint of related_pin_transition | 0.108 | 0.108 | -46.5 | -46.0 | -0.5 |
| midpoint of related_pin_transition | 0.108 | 0.206 | -70.3 | -69.5 | -0.8 |
| midpoint of related_pin_transition | 0.108 | 0.33667 | -92.5 | -91.5 | -1.0 |
| midpoint of related_pin_transition | 0.108 | 0.5 | -112.5 | -111.5 | -1.0 |
| midpoint of related_pin_transition | 0.108 | 0.75 | -133.5 | -132.5 | -1.0 |
| midpoint of related_pin_transition | 0.108 | 1.125 | -152.3 | -151.5 | -0.8 |
| midpoint of related_pin_transition | 0.108 | 1.5 | -161.8 | -160.5 | -1.3 |
| midpoint of related_pin_transition | 0.206 | 0.01 | -0.3 | 0.5 | -0.8 |
| midpoint of related_pin_transition | 0.206 | 0.108 | -33.0 | -32.0 | -1.0 |
| midpoint of related_pin_transition | 0.206 | 0.206 | -56.5 | -55.5 | -1.0 |
| midpoint of related_pin_transition | 0.206 | 0.33667 | -78.2 | -77.5 | -0.8 |
| midpoint of related_pin_transition | 0.206 | 0.5 | -98.0 | -97.0 | -1.0 |
| midpoint of related_pin_transition | 0.206 | 0.75 | -118.5 | -117.5 | -1.0 |
| midpoint of related_pin_transition | 0.206 | 1.125 | -136.8 | -135.5 | -1.2 |
| midpoint of related_pin_transition | 0.206 | 1.5 | -146.0 | -144.5 | -1.5 |
| midpoint of related_pin_transition | 0.38567 | 0.01 | 13.8 | 15.0 | -1.2 |
| midpoint of related_pin_transition | 0.38567 | 0.108 | -18.5 | -17.0 | -1.5 |
| midpoint of related_pin_transition | 0.38567 | 0.206 | -41.7 | -40.5 | -1.2 |
| midpoint of related_pin_transition | 0.38567 | 0.33667 | -63.2 | -62.0 | -1.2 |
| midpoint of related_pin_transition | 0.38567 | 0.5 | -82.5 | -81.0 | -1.5 |
| midpoint of related_pin_transition | 0.38567 | 0.75 | -102.7 | -101.5 | -1.2 |
| midpoint of related_pin_transition | 0.38567 | 1.125 | -120.7 | -119.5 | -1.2 |
| midpoint of related_pin_transition | 0.38567 | 1.5 | -129.7 | -128.0 | -1.7 |
| midpoint of related_pin_transition | 0.625 | 0.01 | 23.8 | 24.5 | -0.8 |
| midpoint of related_pin_transition | 0.625 | 0.108 | -7.8 | -7.0 | -0.8 |
| midpoint of related_pin_transition | 0.625 | 0.206 | -30.5 | -30.0 | -0.5 |
| midpoint of related_pin_transition | 0.625 | 0.33667 | -52.2 | -51.5 | -0.8 |
| midpoint of related_pin_transition | 0.625 | 0.5 | -71.2 | -70.5 | -0.8 |
| midpoint of related_pin_transition | 0.625 | 0.75 | -91.2 | -90.5 | -0.8 |
| midpoint of related_pin_transition | 0.625 | 1.125 | -109.0 | -108.5 | -0.5 |
| midpoint of related_pin_transition | 0.625 | 1.5 | -118.0 | -117.0 | -1.0 |
| midpoint of related_pin_transition | 0.9375 | 0.01 | 28.0 | 29.0 | -1.0 |
| midpoint of related_pin_transition | 0.9375 | 0.108 | -2.8 | -1.5 | -1.2 |
| midpoint of related_pin_transition | 0.9375 | 0.206 | -25.2 | -24.0 | -1.2 |
| midpoint of related_pin_transition | 0.9375 | 0.33667 | -47.0 | -46.0 | -1.0 |
| midpoint of related_pin_transition | 0.9375 | 0.5 | -66.2 | -65.5 | -0.8 |
| midpoint of related_pin_transition | 0.9375 | 0.75 | -86.2 | -85.0 | -1.2 |
| midpoint of related_pin_transition | 0.9375 | 1.125 | -103.8 | -103.0 | -0.8 |
| midpoint of related_pin_transition | 0.9375 | 1.5 | -112.8 | -111.5 | -1.2 |
| midpoint of related_pin_transition | 1.3125 | 0.01 | 26.8 | 27.5 | -0.8 |
| midpoint of related_pin_transition | 1.3125 | 0.108 | -3.2 | -2.5 | -0.8 |
| midpoint of related_pin_transition | 1.3125 | 0.206 | -25.5 | -25.0 | -0.5 |
| midpoint of related_pin_transition | 1.3125 | 0.33667 | -47.2 | -47.0 | -0.2 |
| midpoint of related_pin_transition | 1.3125 | 0.5 | -66.8 | -66.0 | -0.8 |
| midpoint of related_pin_transition | 1.3125 | 0.75 | -86.8 | -86.0 | -0.8 |
| midpoint of related_pin_transition | 1.3125 | 1.125 | -104.2 | -103.5 | -0.8 |
| midpoint of related_pin_transition | 1.3125 | 1.5 | -113.2 | -112.5 | -0.8 |
| midpoint of constrained_pin_transition | 0.01 | 0.059 | -54.5 | -55.5 | +1.0 |
| midpoint of constrained_pin_transition | 0.075333 | 0.059 | -36.0 | -37.5 | +1.5 |
| midpoint of constrained_pin_transition | 0.14067 | 0.059 | -24.0 | -25.5 | +1.5 |
| midpoint of constrained_pin_transition | 0.27133 | 0.059 | -9.2 | -10.5 | +1.3 |
| midpoint of constrained_pin_transition | 0.5 | 0.059 | 4.5 | 3.5 | +1.0 |
| midpoint of constrained_pin_transition | 0.75 | 0.059 | 11.5 | 10.5 | +1.0 |
| midpoint of constrained_pin_transition | 1.125 | 0.059 | 13.8 | 12.5 | +1.2 |
| midpoint of constrained_pin_transition | 1.5 | 0.059 | 9.8 | 8.5 | +1.2 |
| midpoint of constrained_pin_transition | 0.01 | 0.157 | -83.2 | -84.5 | +1.2 |
| midpoint of constrained_pin_transition | 0.075333 | 0.157 | -64.5 | -65.5 | +1.0 |
| midpoint of constrained_pin_transition | 0.14067 | 0.157 | -52.2 | -53.5 | +1.2 |
| midpoint of constrained_pin_transition | 0.27133 | 0.157 | -37.2 | -38.5 | +1.2 |
| midpoint of constrained_pin_transition | 0.5 | 0.157 | -23.0 | -24.0 | +1.0 |
| midpoint of constrained_pin_transition | 0.75 | 0.157 | -15.3 | -16.0 | +0.7 |
| midpoint of constrained_pin_transition | 1.125 | 0.157 | -12.8 | -13.5 | +0.7 |
| midpoint of constrained_pin_transition | 1.5 | 0.157 | -16.0 | -16.5 | +0.5 |
| midpoint of constrained_pin_transition | 0.01 | 0.27133 | -107.0 | -108.0 | +1.0 |
| midpoint of constrained_pin_transition | 0.075333 | 0.27133 | -87.7 | -88.5 | +0.8 |
| midpoint of constrained_pin_transition | 0.14067 | 0.27133 | -75.0 | -76.0 | +1.0 |
| midpoint of constrained_pin_transition | 0.27133 | 0.27133 | -59.7 | -61.0 | +1.3 |
| midpoint of constrained_pin_transition | 0.5 | 0.27133 | -45.2 | -46.0 | +0.8 |
| midpoint of constrained_pin_transition | 0.75 | 0.27133 | -37.5 | -38.5 | +1.0 |
| midpoint of constrained_pin_transition | 1.125 | 0.27133 | -34.7 | -35.5 | +0.8 |
| midpoint of constrained_pin_transition | 1.5 | 0.27133 | -38.0 | -39.0 | +1.0 |
| midpoint of constrained_pin_transition | 0.01 | 0.41834 | -129.0 | -130.0 | +1.0 |
| midpoint of constrained_pin_transition | 0.075333 | 0.41834 | -109.0 | -109.5 | +0.5 |
| midpoint of constrained_pin_transition | 0.14067 | 0.41834 | -96.0 | -96.5 | +0.5 |
| midpoint of constrained_pin_transition | 0.27133 | 0.41834 | -80.3 | -81.0 | +0.7 |
| midpoint of constrained_pin_transition | 0.5 | 0.41834 | -65.5 | -66.5 | +1.0 |
| midpoint of constrained_pin_transition | 0.75 | 0.41834 | -58.0 | -59.0 | +1.0 |
| midpoint of constrained_pin_transition | 1.125 | 0.41834 | -55.3 | -56.0 | +0.7 |
| midpoint of constrained_pin_transition | 1.5 | 0.41834 | -58.8 | -59.5 | +0.7 |
| midpoint of constrained_pin_transition | 0.01 | 0.625 | -150.5 | -151.5 | +1.0 |
| midpoint of constrained_pin_transition | 0.075333 | 0.625 | -129.8 | -131.0 | +1.2 |
| midpoint of constrained_pin_transition | 0.14067 | 0.625 | -116.2 | -117.5 | +1.3 |
| midpoint of constrained_pin_transition | 0.27133 | 0.625 | -100.2 | -101.0 | +0.8 |
| midpoint of constrained_pin_transition | 0.5 | 0.625 | -85.0 | -86.0 | +1.0 |
| midpoint of constrained_pin_transition | 0.75 | 0.625 | -77.5 | -78.5 | +1.0 |
| midpoint of constrained_pin_transition | 1.125 | 0.625 | -75.0 | -76.0 | +1.0 |
| midpoint of constrained_pin_transition | 1.5 | 0.625 | -78.5 | -79.5 | +1.0 |
| midpoint of constrained_pin_transition | 0.01 | 0.9375 | -171.2 | -172.5 | +1.2 |
| midpoint of constrained_pin_transition | 0.075333 | 0.9375 | -150.0 | -151.5 | +1.5 |
| midpoint of constrained_pin_transition | 0.14067 | 0.9375 | -135.8 | -137.5 | +1.8 |
| midpoint of constrained_pin_transition | 0.27133 | 0.9375 | -119.5 | -121.0 | +1.5 |
| midpoint of constrained_pin_transition | 0.5 | 0.9375 | -104.0 | -105.5 | +1.5 |
| midpoint of constrained_pin_transition | 0.75 | 0.9375 | -96.2 | -97.5 | +1.2 |
| midpoint of constrained_pin_transition | 1.125 | 0.9375 | -93.8 | -95.0 | +1.2 |
| midpoint of constrained_pin_transition | 1.5 | 0.9375 | -97.2 | -98.5 | +1.2 |
| midpoint of constrained_pin_transition | 0.01 | 1.3125 | -185.8 | -186.5 | +0.8 |
| midpoint of constrained_pin_transition | 0.075333 | 1.3125 | -164.2 | -165.0 | +0.8 |
| midpoint of constrained_pin_transition | 0.14067 | 1.3125 | -149.8 | -150.5 | +0.8 |
| midpoint of constrained_pin_transition | 0.27133 | 1.3125 | -133.0 | -134.0 | +1.0 |
| midpoint of constrained_pin_transition | 0.5 | 1.3125 | -117.5 | -118.5 | +1.0 |
| midpoint of constrained_pin_transition | 0.75 | 1.3125 | -109.5 | -110.5 | +1.0 |
| midpoint of constrained_pin_transition | 1.125 | 1.3125 | -107.0 | -107.5 | +0.5 |
| midpoint of constrained_pin_transition | 1.5 | 1.3125 | -110.5 | -111.5 | +1.0 |

Worst cell centre +0.9 ps at related_pin_transition 0.0426665, constrained_pin_transition 0.9375.
Worst midpoint of related_pin_transition -1.7 ps at related_pin_transition 0.38567, constrained_pin_transition 1.5.
Worst midpoint of constrained_pin_transition +1.8 ps at related_pin_transition 0.14067, constrained_pin_transition 0.9375.

## DF-QF: setup_rising fall_constraint

### Round 1, 11 x 8

related_pin_transition: 0.01, 0.042667, 0.14067, 0.23867, 0.36933, 0.5, 0.625, 0.75, 1, 1.25, 1.5

constrained_pin_transition: 0.01, 0.075333, 0.304, 0.5, 0.625, 0.875, 1.125, 1.5

Worst cell centre +1.4 ps at related_pin_transition 0.18967, constrained_pin_transition 0.0426665.
Worst midpoint of related_pin_transition +1.0 ps at related_pin_transition 0.091668, constrained_pin_transition 1.125.
Worst midpoint of constrained_pin_transition -1.8 ps at related_pin_transition 0.01, constrained_pin_transition 1.3125.

0 of 70 centres and 0 of 157 midpoints on grid lines lie more than 2 ps from interpolation.

### Final grid, 11 x 8

| point | related_pin_transition | constrained_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|---|
| centre | 0.0263335 | 0.0426665 | 117.2 | 116.0 | +1.2 |
| centre | 0.0263335 | 0.1896665 | 184.7 | 184.0 | +0.7 |
| centre | 0.0263335 | 0.402 | 281.5 | 282.5 | -1.0 |
| centre | 0.0263335 | 0.5625 | 349.9 | 350.0 | -0.1 |
| centre | 0.0263335 | 0.75 | 420.4 | 421.5 | -1.1 |
| centre | 0.0263335 | 1 | 506.5 | 507.0 | -0.5 |
| centre | 0.0263335 | 1.3125 | 602.4 | 603.5 | -1.1 |
| centre | 0.0916685 | 0.0426665 | 97.2 | 96.0 | +1.2 |
| centre | 0.0916685 | 0.1896665 | 164.7 | 164.0 | +0.7 |
| centre | 0.0916685 | 0.402 | 261.1 | 262.0 | -0.9 |
| centre | 0.0916685 | 0.5625 | 328.9 | 329.0 | -0.1 |
| centre | 0.0916685 | 0.75 | 398.8 | 399.5 | -0.8 |
| centre | 0.0916685 | 1 | 484.4 | 484.5 | -0.1 |
| centre | 0.0916685 | 1.3125 | 579.9 | 580.5 | -0.6 |
| centre | 0.18967 | 0.0426665 | 71.9 | 70.5 | +1.4 |
| centre | 0.18967 | 0.1896665 | 139.0 | 138.0 | +1.0 |
| centre | 0.18967 | 0.402 | 234.5 | 234.5 | -0.0 |
| centre | 0.18967 | 0.5625 | 301.5 | 301.0 | +0.5 |
| centre | 0.18967 | 0.75 | 371.0 | 371.5 | -0.5 |
| centre | 0.18967 | 1 | 456.1 | 456.0 | +0.1 |
| centre | 0.18967 | 1.3125 | 551.1 | 551.5 | -0.4 |
| centre | 0.304 | 0.0426665 | 49.8 | 48.5 | +1.2 |
| centre | 0.304 | 0.1896665 | 116.2 | 115.5 | +0.8 |
| centre | 0.304 | 0.402 | 210.9 | 211.0 | -0.1 |
| centre | 0.304 | 0.5625 | 277.4 | 277.0 | +0.4 |
| centre | 0.304 | 0.75 | 346.5 | 347.0 | -0.5 |
| centre | 0.304 | 1 | 431.2 | 431.0 | +0.2 |
| centre | 0.304 | 1.3125 | 526.0 | 526.5 | -0.5 |
| centre | 0.434665 | 0.0426665 | 30.1 | 29.0 | +1.1 |
| centre | 0.434665 | 0.1896665 | 96.4 | 96.0 | +0.4 |
| centre | 0.434665 | 0.402 | 190.1 | 190.5 | -0.4 |
| centre | 0.434665 | 0.5625 | 256.0 | 256.0 | +0.0 |
| centre | 0.434665 | 0.75 | 324.8 | 325.5 | -0.8 |
| centre | 0.434665 | 1 | 409.1 | 409.5 | -0.4 |
| centre | 0.434665 | 1.3125 | 503.8 | 504.5 | -0.7 |
| centre | 0.5625 | 0.0426665 | 14.6 | 13.5 | +1.1 |
| centre | 0.5625 | 0.1896665 | 80.9 | 81.0 | -0.1 |
| centre | 0.5625 | 0.402 | 173.9 | 174.5 | -0.6 |
| centre | 0.5625 | 0.5625 | 239.1 | 239.0 | +0.1 |
| centre | 0.5625 | 0.75 | 307.6 | 308.5 | -0.9 |
| centre | 0.5625 | 1 | 391.8 | 392.5 | -0.8 |
| centre | 0.5625 | 1.3125 | 486.2 | 487.0 | -0.8 |
| centre | 0.6875 | 0.0426665 | 1.9 | 1.0 | +0.9 |
| centre | 0.6875 | 0.1896665 | 68.2 | 68.5 | -0.2 |
| centre | 0.6875 | 0.402 | 160.9 | 161.5 | -0.6 |
| centre | 0.6875 | 0.5625 | 225.8 | 226.0 | -0.2 |
| centre | 0.6875 | 0.75 | 293.9 | 295.0 | -1.1 |
| centre | 0.6875 | 1 | 377.6 | 378.5 | -0.9 |
| centre | 0.6875 | 1.3125 | 472.0 | 473.0 | -1.0 |
| centre | 0.875 | 0.0426665 | -13.3 | -14.5 | +1.2 |
| centre | 0.875 | 0.1896665 | 53.2 | 53.5 | -0.3 |
| centre | 0.875 | 0.402 | 145.6 | 146.0 | -0.4 |
| centre | 0.875 | 0.5625 | 210.1 | 210.0 | +0.1 |
| centre | 0.875 | 0.75 | 278.0 | 278.5 | -0.5 |
| centre | 0.875 | 1 | 361.4 | 361.5 | -0.1 |
| centre | 0.875 | 1.3125 | 455.4 | 456.0 | -0.6 |
| centre | 1.125 | 0.0426665 | -29.0 | -30.0 | +1.0 |
| centre | 1.125 | 0.1896665 | 37.5 | 38.0 | -0.5 |
| centre | 1.125 | 0.402 | 129.6 | 130.0 | -0.4 |
| centre | 1.125 | 0.5625 | 193.6 | 193.5 | +0.1 |
| centre | 1.125 | 0.75 | 261.1 | 261.5 | -0.4 |
| centre | 1.125 | 1 | 344.1 | 344.5 | -0.4 |
| centre | 1.125 | 1.3125 | 437.8 | 438.5 | -0.8 |
| centre | 1.375 | 0.0426665 | -40.3 | -41.0 | +0.7 |
| centre | 1.375 | 0.1896665 | 26.1 | 27.0 | -0.9 |
| centre | 1.375 | 0.402 | 117.9 | 118.0 | -0.1 |
| centre | 1.375 | 0.5625 | 181.5 | 181.5 | +0.0 |
| centre | 1.375 | 0.75 | 248.6 | 249.5 | -0.9 |
| centre | 1.375 | 1 | 331.4 | 331.5 | -0.1 |
| centre | 1.375 | 1.3125 | 424.8 | 425.5 | -0.8 |
| midpoint of related_pin_transition | 0.026333 | 0.01 | 103.3 | 102.5 | +0.8 |
| midpoint of related_pin_transition | 0.026333 | 0.075333 | 131.3 | 130.5 | +0.8 |
| midpoint of related_pin_transition | 0.026333 | 0.304 | 238.3 | 238.0 | +0.3 |
| midpoint of related_pin_transition | 0.026333 | 0.5 | 324.8 | 324.5 | +0.3 |
| midpoint of related_pin_transition | 0.026333 | 0.625 | 375.0 | 374.5 | +0.5 |
| midpoint of related_pin_transition | 0.026333 | 0.875 | 465.8 | 465.5 | +0.3 |
| midpoint of related_pin_transition | 0.026333 | 1.125 | 547.3 | 547.0 | +0.3 |
| midpoint of related_pin_transition | 0.026333 | 1.5 | 657.5 | 657.5 | +0.0 |
| midpoint of related_pin_transition | 0.091668 | 0.01 | 83.3 | 82.5 | +0.8 |
| midpoint of related_pin_transition | 0.091668 | 0.075333 | 111.3 | 110.5 | +0.8 |
| midpoint of related_pin_transition | 0.091668 | 0.304 | 218.3 | 218.0 | +0.3 |
| midpoint of related_pin_transition | 0.091668 | 0.5 | 304.0 | 303.5 | +0.5 |
| midpoint of related_pin_transition | 0.091668 | 0.625 | 353.8 | 353.5 | +0.3 |
| midpoint of related_pin_transition | 0.091668 | 0.875 | 443.8 | 443.0 | +0.8 |
| midpoint of related_pin_transition | 0.091668 | 1.125 | 525.0 | 524.0 | +1.0 |
| midpoint of related_pin_transition | 0.091668 | 1.5 | 634.8 | 634.0 | +0.8 |
| midpoint of related_pin_transition | 0.18967 | 0.01 | 58.0 | 57.5 | +0.5 |
| midpoint of related_pin_transition | 0.18967 | 0.075333 | 85.8 | 85.0 | +0.8 |
| midpoint of related_pin_transition | 0.18967 | 0.304 | 192.2 | 191.5 | +0.8 |
| midpoint of related_pin_transition | 0.18967 | 0.5 | 276.8 | 276.0 | +0.8 |
| midpoint of related_pin_transition | 0.18967 | 0.625 | 326.2 | 325.5 | +0.8 |
| midpoint of related_pin_transition | 0.18967 | 0.875 | 415.8 | 415.0 | +0.8 |
| midpoint of related_pin_transition | 0.18967 | 1.125 | 496.5 | 495.5 | +1.0 |
| midpoint of related_pin_transition | 0.18967 | 1.5 | 605.8 | 605.0 | +0.8 |
| midpoint of related_pin_transition | 0.304 | 0.01 | 36.0 | 35.0 | +1.0 |
| midpoint of related_pin_transition | 0.304 | 0.075333 | 63.5 | 63.0 | +0.5 |
| midpoint of related_pin_transition | 0.304 | 0.304 | 169.0 | 168.5 | +0.5 |
| midpoint of related_pin_transition | 0.304 | 0.5 | 252.8 | 252.0 | +0.8 |
| midpoint of related_pin_transition | 0.304 | 0.625 | 302.0 | 301.0 | +1.0 |
| midpoint of related_pin_transition | 0.304 | 0.875 | 391.0 | 390.0 | +1.0 |
| midpoint of related_pin_transition | 0.304 | 1.125 | 471.5 | 470.5 | +1.0 |
| midpoint of related_pin_transition | 0.304 | 1.5 | 580.5 | 579.5 | +1.0 |
| midpoint of related_pin_transition | 0.43466 | 0.01 | 16.3 | 15.5 | +0.8 |
| midpoint of related_pin_transition | 0.43466 | 0.075333 | 44.0 | 43.5 | +0.5 |
| midpoint of related_pin_transition | 0.43466 | 0.304 | 148.8 | 148.0 | +0.8 |
| midpoint of related_pin_transition | 0.43466 | 0.5 | 231.5 | 231.0 | +0.5 |
| midpoint of related_pin_transition | 0.43466 | 0.625 | 280.5 | 280.0 | +0.5 |
| midpoint of related_pin_transition | 0.43466 | 0.875 | 369.0 | 368.5 | +0.5 |
| midpoint of related_pin_transition | 0.43466 | 1.125 | 449.3 | 448.5 | +0.8 |
| midpoint of related_pin_transition | 0.43466 | 1.5 | 558.3 | 557.5 | +0.8 |
| midpoint of related_pin_transition | 0.5625 | 0.01 | 0.5 | 0.0 | +0.5 |
| midpoint of related_pin_transition | 0.5625 | 0.075333 | 28.8 | 28.5 | +0.2 |
| midpoint of related_pin_transition | 0.5625 | 0.304 | 133.0 | 132.5 | +0.5 |
| midpoint of related_pin_transition | 0.5625 | 0.5 | 214.8 | 214.5 | +0.2 |
| midpoint of related_pin_transition | 0.5625 | 0.625 | 263.5 | 263.0 | +0.5 |
| midpoint of related_pin_transition | 0.5625 | 0.875 | 351.8 | 351.5 | +0.2 |
| midpoint of related_pin_transition | 0.5625 | 1.125 | 431.8 | 431.5 | +0.2 |
| midpoint of related_pin_transition | 0.5625 | 1.5 | 540.8 | 540.5 | +0.2 |
| midpoint of related_pin_transition | 0.6875 | 0.01 | -12.5 | -13.0 | +0.5 |
| midpoint of related_pin_transition | 0.6875 | 0.075333 | 16.2 | 16.0 | +0.2 |
| midpoint of related_pin_transition | 0.6875 | 0.304 | 120.2 | 120.0 | +0.2 |
| midpoint of related_pin_transition | 0.6875 | 0.5 | 201.5 | 201.5 | +0.0 |
| midpoint of related_pin_transition | 0.6875 | 0.625 | 250.0 | 249.5 | +0.5 |
| midpoint of related_pin_transition | 0.6875 | 0.875 | 337.8 | 337.5 | +0.2 |
| midpoint of related_pin_transition | 0.6875 | 1.125 | 417.5 | 417.5 | +0.0 |
| midpoint of related_pin_transition | 0.6875 | 1.5 | 526.5 | 526.0 | +0.5 |
| midpoint of related_pin_transition | 0.875 | 0.01 | -27.8 | -28.5 | +0.8 |
| midpoint of related_pin_transition | 0.875 | 0.075333 | 1.2 | 0.5 | +0.8 |
| midpoint of related_pin_transition | 0.875 | 0.304 | 105.2 | 104.5 | +0.8 |
| midpoint of related_pin_transition | 0.875 | 0.5 | 186.0 | 185.5 | +0.5 |
| midpoint of related_pin_transition | 0.875 | 0.625 | 234.2 | 233.5 | +0.7 |
| midpoint of related_pin_transition | 0.875 | 0.875 | 321.8 | 321.0 | +0.8 |
| midpoint of related_pin_transition | 0.875 | 1.125 | 401.0 | 400.5 | +0.5 |
| midpoint of related_pin_transition | 0.875 | 1.5 | 509.8 | 509.0 | +0.8 |
| midpoint of related_pin_transition | 1.125 | 0.01 | -43.5 | -44.0 | +0.5 |
| midpoint of related_pin_transition | 1.125 | 0.075333 | -14.5 | -15.0 | +0.5 |
| midpoint of related_pin_transition | 1.125 | 0.304 | 89.5 | 89.0 | +0.5 |
| midpoint of related_pin_transition | 1.125 | 0.5 | 169.8 | 169.0 | +0.8 |
| midpoint of related_pin_transition | 1.125 | 0.625 | 217.5 | 217.0 | +0.5 |
| midpoint of related_pin_transition | 1.125 | 0.875 | 304.8 | 304.0 | +0.8 |
| midpoint of related_pin_transition | 1.125 | 1.125 | 383.5 | 383.0 | +0.5 |
| midpoint of related_pin_transition | 1.125 | 1.5 | 492.0 | 491.5 | +0.5 |
| midpoint of related_pin_transition | 1.375 | 0.01 | -54.8 | -55.0 | +0.2 |
| midpoint of related_pin_transition | 1.375 | 0.075333 | -25.8 | -26.0 | +0.2 |
| midpoint of related_pin_transition | 1.375 | 0.304 | 78.0 | 77.5 | +0.5 |
| midpoint of related_pin_transition | 1.375 | 0.5 | 157.8 | 157.5 | +0.2 |
| midpoint of related_pin_transition | 1.375 | 0.625 | 205.2 | 205.0 | +0.2 |
| midpoint of related_pin_transition | 1.375 | 0.875 | 292.0 | 291.5 | +0.5 |
| midpoint of related_pin_transition | 1.375 | 1.125 | 370.8 | 370.5 | +0.2 |
| midpoint of related_pin_transition | 1.375 | 1.5 | 478.8 | 478.5 | +0.3 |
| midpoint of constrained_pin_transition | 0.01 | 0.042666 | 123.0 | 122.5 | +0.5 |
| midpoint of constrained_pin_transition | 0.042667 | 0.042666 | 111.5 | 110.5 | +1.0 |
| midpoint of constrained_pin_transition | 0.14067 | 0.042666 | 83.0 | 82.5 | +0.5 |
| midpoint of constrained_pin_transition | 0.23867 | 0.042666 | 60.7 | 60.0 | +0.7 |
| midpoint of constrained_pin_transition | 0.36933 | 0.042666 | 38.7 | 38.0 | +0.7 |
| midpoint of constrained_pin_transition | 0.5 | 0.042666 | 21.5 | 21.0 | +0.5 |
| midpoint of constrained_pin_transition | 0.625 | 0.042666 | 7.7 | 7.0 | +0.7 |
| midpoint of constrained_pin_transition | 0.75 | 0.042666 | -4.0 | -4.5 | +0.5 |
| midpoint of constrained_pin_transition | 1 | 0.042666 | -22.5 | -23.0 | +0.5 |
| midpoint of constrained_pin_transition | 1.25 | 0.042666 | -35.5 | -36.0 | +0.5 |
| midpoint of constrained_pin_transition | 1.5 | 0.042666 | -45.0 | -45.5 | +0.5 |
| midpoint of constrained_pin_transition | 0.01 | 0.18967 | 190.5 | 190.5 | +0.0 |
| midpoint of constrained_pin_transition | 0.042667 | 0.18967 | 179.0 | 179.0 | +0.0 |
| midpoint of constrained_pin_transition | 0.14067 | 0.18967 | 150.5 | 150.0 | +0.5 |
| midpoint of constrained_pin_transition | 0.23867 | 0.18967 | 127.5 | 127.5 | +0.0 |
| midpoint of constrained_pin_transition | 0.36933 | 0.18967 | 105.0 | 105.5 | -0.5 |
| midpoint of constrained_pin_transition | 0.5 | 0.18967 | 87.8 | 88.0 | -0.2 |
| midpoint of constrained_pin_transition | 0.625 | 0.18967 | 74.0 | 74.5 | -0.5 |
| midpoint of constrained_pin_transition | 0.75 | 0.18967 | 62.5 | 63.0 | -0.5 |
| midpoint of constrained_pin_transition | 1 | 0.18967 | 44.0 | 45.0 | -1.0 |
| midpoint of constrained_pin_transition | 1.25 | 0.18967 | 31.0 | 32.0 | -1.0 |
| midpoint of constrained_pin_transition | 1.5 | 0.18967 | 21.3 | 22.5 | -1.2 |
| midpoint of constrained_pin_transition | 0.01 | 0.402 | 287.2 | 288.5 | -1.2 |
| midpoint of constrained_pin_transition | 0.042667 | 0.402 | 275.8 | 277.0 | -1.2 |
| midpoint of constrained_pin_transition | 0.14067 | 0.402 | 246.5 | 247.5 | -1.0 |
| midpoint of constrained_pin_transition | 0.23867 | 0.402 | 222.5 | 223.5 | -1.0 |
| midpoint of constrained_pin_transition | 0.36933 | 0.402 | 199.2 | 200.0 | -0.8 |
| midpoint of constrained_pin_transition | 0.5 | 0.402 | 181.0 | 182.0 | -1.0 |
| midpoint of constrained_pin_transition | 0.625 | 0.402 | 166.8 | 167.5 | -0.8 |
| midpoint of constrained_pin_transition | 0.75 | 0.402 | 155.0 | 156.0 | -1.0 |
| midpoint of constrained_pin_transition | 1 | 0.402 | 136.2 | 137.5 | -1.2 |
| midpoint of constrained_pin_transition | 1.25 | 0.402 | 123.0 | 123.5 | -0.5 |
| midpoint of constrained_pin_transition | 1.5 | 0.402 | 112.8 | 113.5 | -0.8 |
| midpoint of constrained_pin_transition | 0.01 | 0.5625 | 355.8 | 356.5 | -0.8 |
| midpoint of constrained_pin_transition | 0.042667 | 0.5625 | 344.0 | 344.5 | -0.5 |
| midpoint of constrained_pin_transition | 0.14067 | 0.5625 | 313.8 | 314.0 | -0.2 |
| midpoint of constrained_pin_transition | 0.23867 | 0.5625 | 289.2 | 290.0 | -0.8 |
| midpoint of constrained_pin_transition | 0.36933 | 0.5625 | 265.5 | 265.5 | +0.0 |
| midpoint of constrained_pin_transition | 0.5 | 0.5625 | 246.5 | 247.0 | -0.5 |
| midpoint of constrained_pin_transition | 0.625 | 0.5625 | 231.8 | 232.5 | -0.8 |
| midpoint of constrained_pin_transition | 0.75 | 0.5625 | 219.8 | 220.0 | -0.2 |
| midpoint of constrained_pin_transition | 1 | 0.5625 | 200.5 | 201.0 | -0.5 |
| midpoint of constrained_pin_transition | 1.25 | 0.5625 | 186.8 | 187.0 | -0.2 |
| midpoint of constrained_pin_transition | 1.5 | 0.5625 | 176.2 | 176.5 | -0.2 |
| midpoint of constrained_pin_transition | 0.01 | 0.75 | 426.5 | 428.0 | -1.5 |
| midpoint of constrained_pin_transition | 0.042667 | 0.75 | 414.2 | 415.5 | -1.2 |
| midpoint of constrained_pin_transition | 0.14067 | 0.75 | 383.2 | 384.5 | -1.2 |
| midpoint of constrained_pin_transition | 0.23867 | 0.75 | 358.8 | 360.0 | -1.2 |
| midpoint of constrained_pin_transition | 0.36933 | 0.75 | 334.2 | 335.5 | -1.2 |
| midpoint of constrained_pin_transition | 0.5 | 0.75 | 315.2 | 316.5 | -1.2 |
| midpoint of constrained_pin_transition | 0.625 | 0.75 | 300.0 | 301.5 | -1.5 |
| midpoint of constrained_pin_transition | 0.75 | 0.75 | 287.8 | 289.0 | -1.2 |
| midpoint of constrained_pin_transition | 1 | 0.75 | 268.2 | 269.5 | -1.2 |
| midpoint of constrained_pin_transition | 1.25 | 0.75 | 254.0 | 255.0 | -1.0 |
| midpoint of constrained_pin_transition | 1.5 | 0.75 | 243.2 | 244.5 | -1.2 |
| midpoint of constrained_pin_transition | 0.01 | 1 | 512.8 | 513.5 | -0.8 |
| midpoint of constrained_pin_transition | 0.042667 | 1 | 500.2 | 501.0 | -0.8 |
| midpoint of constrained_pin_transition | 0.14067 | 1 | 468.5 | 469.5 | -1.0 |
| midpoint of constrained_pin_transition | 0.23867 | 1 | 443.8 | 444.5 | -0.8 |
| midpoint of constrained_pin_transition | 0.36933 | 1 | 418.8 | 419.5 | -0.8 |
| midpoint of constrained_pin_transition | 0.5 | 1 | 399.5 | 400.0 | -0.5 |
| midpoint of constrained_pin_transition | 0.625 | 1 | 384.0 | 385.0 | -1.0 |
| midpoint of constrained_pin_transition | 0.75 | 1 | 371.2 | 372.5 | -1.2 |
| midpoint of constrained_pin_transition | 1 | 1 | 351.5 | 352.5 | -1.0 |
| midpoint of constrained_pin_transition | 1.25 | 1 | 336.8 | 337.5 | -0.8 |
| midpoint of constrained_pin_transition | 1.5 | 1 | 326.0 | 326.5 | -0.5 |
| midpoint of constrained_pin_transition | 0.01 | 1.3125 | 608.8 | 610.5 | -1.8 |
| midpoint of constrained_pin_transition | 0.042667 | 1.3125 | 596.0 | 597.5 | -1.5 |
| midpoint of constrained_pin_transition | 0.14067 | 1.3125 | 563.8 | 565.0 | -1.2 |
| midpoint of constrained_pin_transition | 0.23867 | 1.3125 | 538.5 | 540.0 | -1.5 |
| midpoint of constrained_pin_transition | 0.36933 | 1.3125 | 513.5 | 515.0 | -1.5 |
| midpoint of constrained_pin_transition | 0.5 | 1.3125 | 494.0 | 495.0 | -1.0 |
| midpoint of constrained_pin_transition | 0.625 | 1.3125 | 478.5 | 480.0 | -1.5 |
| midpoint of constrained_pin_transition | 0.75 | 1.3125 | 465.5 | 467.0 | -1.5 |
| midpoint of constrained_pin_transition | 1 | 1.3125 | 445.2 | 446.5 | -1.2 |
| midpoint of constrained_pin_transition | 1.25 | 1.3125 | 430.2 | 431.5 | -1.2 |
| midpoint of constrained_pin_transition | 1.5 | 1.3125 | 419.2 | 420.5 | -1.2 |

Worst cell centre +1.4 ps at related_pin_transition 0.18967, constrained_pin_transition 0.0426665.
Worst midpoint of related_pin_transition +1.0 ps at related_pin_transition 0.091668, constrained_pin_transition 1.125.
Worst midpoint of constrained_pin_transition -1.8 ps at related_pin_transition 0.01, constrained_pin_transition 1.3125.

## DF-QR: hold_rising fall_constraint

### Round 1, 8 x 11

related_pin_transition: 0.01, 0.042667, 0.17333, 0.304, 0.5, 0.75, 1.125, 1.5

constrained_pin_transition: 0.01, 0.042667, 0.075333, 0.23867, 0.36933, 0.5, 0.625, 0.75, 1, 1.25, 1.5

Worst cell centre -1.8 ps at related_pin_transition 0.9375, constrained_pin_transition 0.059.
Worst midpoint of related_pin_transition -1.8 ps at related_pin_transition 0.9375, constrained_pin_transition 0.075333.
Worst midpoint of constrained_pin_transition +1.2 ps at related_pin_transition 0.042667, constrained_pin_transition 0.875.

0 of 70 centres and 0 of 157 midpoints on grid lines lie more than 2 ps from interpolation.

### Final grid, 8 x 11

| point | related_pin_transition | constrained_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|---|
| centre | 0.0263335 | 0.0263335 | -30.9 | -30.5 | -0.4 |
| centre | 0.0263335 | 0.059 | -44.8 | -44.5 | -0.2 |
| centre | 0.0263335 | 0.1570015 | -88.6 | -89.5 | +0.9 |
| centre | 0.0263335 | 0.304 | -151.6 | -152.5 | +0.9 |
| centre | 0.0263335 | 0.434665 | -201.0 | -201.5 | +0.5 |
| centre | 0.0263335 | 0.5625 | -244.0 | -244.5 | +0.5 |
| centre | 0.0263335 | 0.6875 | -282.4 | -282.5 | +0.1 |
| centre | 0.0263335 | 0.875 | -333.4 | -334.5 | +1.1 |
| centre | 0.0263335 | 1.125 | -394.9 | -395.5 | +0.6 |
| centre | 0.0263335 | 1.375 | -449.4 | -449.5 | +0.1 |
| centre | 0.1079985 | 0.0263335 | -7.1 | -6.0 | -1.1 |
| centre | 0.1079985 | 0.059 | -21.0 | -19.5 | -1.5 |
| centre | 0.1079985 | 0.1570015 | -64.5 | -63.5 | -1.0 |
| centre | 0.1079985 | 0.304 | -127.2 | -126.5 | -0.8 |
| centre | 0.1079985 | 0.434665 | -177.0 | -176.0 | -1.0 |
| centre | 0.1079985 | 0.5625 | -220.5 | -219.5 | -1.0 |
| centre | 0.1079985 | 0.6875 | -259.5 | -258.5 | -1.0 |
| centre | 0.1079985 | 0.875 | -311.9 | -312.0 | +0.1 |
| centre | 0.1079985 | 1.125 | -375.5 | -375.5 | +0.0 |
| centre | 0.1079985 | 1.375 | -432.5 | -433.0 | +0.5 |
| centre | 0.238665 | 0.0263335 | 24.9 | 26.0 | -1.1 |
| centre | 0.238665 | 0.059 | 10.6 | 11.5 | -0.9 |
| centre | 0.238665 | 0.1570015 | -32.9 | -32.5 | -0.4 |
| centre | 0.238665 | 0.304 | -95.5 | -95.0 | -0.5 |
| centre | 0.238665 | 0.434665 | -145.5 | -145.0 | -0.5 |
| centre | 0.238665 | 0.5625 | -189.6 | -189.0 | -0.6 |
| centre | 0.238665 | 0.6875 | -229.2 | -228.5 | -0.8 |
| centre | 0.238665 | 0.875 | -283.0 | -283.0 | +0.0 |
| centre | 0.238665 | 1.125 | -349.2 | -349.0 | -0.2 |
| centre | 0.238665 | 1.375 | -409.5 | -409.5 | +0.0 |
| centre | 0.402 | 0.0263335 | 52.9 | 54.5 | -1.6 |
| centre | 0.402 | 0.059 | 38.1 | 39.5 | -1.4 |
| centre | 0.402 | 0.1570015 | -5.9 | -5.5 | -0.4 |
| centre | 0.402 | 0.304 | -68.6 | -68.0 | -0.6 |
| centre | 0.402 | 0.434665 | -118.6 | -118.0 | -0.6 |
| centre | 0.402 | 0.5625 | -162.9 | -162.0 | -0.9 |
| centre | 0.402 | 0.6875 | -202.8 | -202.0 | -0.8 |
| centre | 0.402 | 0.875 | -257.1 | -257.0 | -0.1 |
| centre | 0.402 | 1.125 | -324.4 | -324.0 | -0.4 |
| centre | 0.402 | 1.375 | -386.0 | -385.5 | -0.5 |
| centre | 0.625 | 0.0263335 | 79.6 | 81.0 | -1.4 |
| centre | 0.625 | 0.059 | 64.8 | 66.0 | -1.2 |
| centre | 0.625 | 0.1570015 | 20.5 | 21.0 | -0.5 |
| centre | 0.625 | 0.304 | -42.2 | -42.0 | -0.2 |
| centre | 0.625 | 0.434665 | -92.2 | -92.0 | -0.2 |
| centre | 0.625 | 0.5625 | -136.6 | -136.0 | -0.6 |
| centre | 0.625 | 0.6875 | -176.6 | -176.0 | -0.6 |
| centre | 0.625 | 0.875 | -231.4 | -231.5 | +0.1 |
| centre | 0.625 | 1.125 | -299.1 | -299.0 | -0.1 |
| centre | 0.625 | 1.375 | -361.5 | -361.0 | -0.5 |
| centre | 0.9375 | 0.0263335 | 103.9 | 105.5 | -1.6 |
| centre | 0.9375 | 0.059 | 89.2 | 91.0 | -1.8 |
| centre | 0.9375 | 0.1570015 | 45.3 | 46.0 | -0.7 |
| centre | 0.9375 | 0.304 | -17.4 | -16.5 | -0.9 |
| centre | 0.9375 | 0.434665 | -67.2 | -66.5 | -0.7 |
| centre | 0.9375 | 0.5625 | -111.8 | -110.5 | -1.2 |
| centre | 0.9375 | 0.6875 | -151.9 | -151.0 | -0.9 |
| centre | 0.9375 | 0.875 | -206.8 | -206.5 | -0.2 |
| centre | 0.9375 | 1.125 | -274.8 | -274.0 | -0.8 |
| centre | 0.9375 | 1.375 | -337.6 | -337.0 | -0.6 |
| centre | 1.3125 | 0.0263335 | 122.6 | 124.0 | -1.4 |
| centre | 1.3125 | 0.059 | 108.2 | 109.0 | -0.8 |
| centre | 1.3125 | 0.1570015 | 64.8 | 65.0 | -0.2 |
| centre | 1.3125 | 0.304 | 2.5 | 3.0 | -0.5 |
| centre | 1.3125 | 0.434665 | -47.1 | -47.0 | -0.1 |
| centre | 1.3125 | 0.5625 | -91.5 | -91.0 | -0.5 |
| centre | 1.3125 | 0.6875 | -131.6 | -131.0 | -0.6 |
| centre | 1.3125 | 0.875 | -186.6 | -186.5 | -0.1 |
| centre | 1.3125 | 1.125 | -254.8 | -254.5 | -0.2 |
| centre | 1.3125 | 1.375 | -317.8 | -317.5 | -0.2 |
| midpoint of related_pin_transition | 0.026333 | 0.01 | -24.3 | -24.5 | +0.2 |
| midpoint of related_pin_transition | 0.026333 | 0.042667 | -37.5 | -37.5 | -0.0 |
| midpoint of related_pin_transition | 0.026333 | 0.075333 | -52.0 | -52.0 | -0.0 |
| midpoint of related_pin_transition | 0.026333 | 0.23867 | -125.3 | -125.0 | -0.3 |
| midpoint of related_pin_transition | 0.026333 | 0.36933 | -178.0 | -178.0 | -0.0 |
| midpoint of related_pin_transition | 0.026333 | 0.5 | -224.0 | -224.0 | -0.0 |
| midpoint of related_pin_transition | 0.026333 | 0.625 | -264.0 | -264.0 | -0.0 |
| midpoint of related_pin_transition | 0.026333 | 0.75 | -300.8 | -300.5 | -0.3 |
| midpoint of related_pin_transition | 0.026333 | 1 | -366.0 | -366.0 | -0.0 |
| midpoint of related_pin_transition | 0.026333 | 1.25 | -423.8 | -423.5 | -0.3 |
| midpoint of related_pin_transition | 0.026333 | 1.5 | -475.0 | -474.5 | -0.5 |
| midpoint of related_pin_transition | 0.108 | 0.01 | -0.5 | 0.5 | -1.0 |
| midpoint of related_pin_transition | 0.108 | 0.042667 | -13.7 | -12.5 | -1.2 |
| midpoint of related_pin_transition | 0.108 | 0.075333 | -28.2 | -27.0 | -1.2 |
| midpoint of related_pin_transition | 0.108 | 0.23867 | -100.7 | -99.0 | -1.7 |
| midpoint of related_pin_transition | 0.108 | 0.36933 | -153.7 | -152.0 | -1.7 |
| midpoint of related_pin_transition | 0.108 | 0.5 | -200.2 | -199.0 | -1.2 |
| midpoint of related_pin_transition | 0.108 | 0.625 | -240.7 | -239.5 | -1.2 |
| midpoint of related_pin_transition | 0.108 | 0.75 | -278.2 | -277.0 | -1.2 |
| midpoint of related_pin_transition | 0.108 | 1 | -345.5 | -345.0 | -0.5 |
| midpoint of related_pin_transition | 0.108 | 1.25 | -405.5 | -405.0 | -0.5 |
| midpoint of related_pin_transition | 0.108 | 1.5 | -459.5 | -459.5 | +0.0 |
| midpoint of related_pin_transition | 0.23867 | 0.01 | 31.8 | 33.0 | -1.2 |
| midpoint of related_pin_transition | 0.23867 | 0.042667 | 18.0 | 19.0 | -1.0 |
| midpoint of related_pin_transition | 0.23867 | 0.075333 | 3.3 | 4.0 | -0.7 |
| midpoint of related_pin_transition | 0.23867 | 0.23867 | -69.0 | -68.0 | -1.0 |
| midpoint of related_pin_transition | 0.23867 | 0.36933 | -122.0 | -120.5 | -1.5 |
| midpoint of related_pin_transition | 0.23867 | 0.5 | -169.0 | -168.0 | -1.0 |
| midpoint of related_pin_transition | 0.23867 | 0.625 | -210.2 | -209.0 | -1.2 |
| midpoint of related_pin_transition | 0.23867 | 0.75 | -248.2 | -247.0 | -1.2 |
| midpoint of related_pin_transition | 0.23867 | 1 | -317.7 | -317.0 | -0.7 |
| midpoint of related_pin_transition | 0.23867 | 1.25 | -380.7 | -380.0 | -0.7 |
| midpoint of related_pin_transition | 0.23867 | 1.5 | -438.2 | -438.0 | -0.2 |
| midpoint of related_pin_transition | 0.402 | 0.01 | 60.0 | 61.5 | -1.5 |
| midpoint of related_pin_transition | 0.402 | 0.042667 | 45.8 | 47.0 | -1.2 |
| midpoint of related_pin_transition | 0.402 | 0.075333 | 30.5 | 31.5 | -1.0 |
| midpoint of related_pin_transition | 0.402 | 0.23867 | -42.2 | -41.0 | -1.2 |
| midpoint of related_pin_transition | 0.402 | 0.36933 | -95.0 | -93.5 | -1.5 |
| midpoint of related_pin_transition | 0.402 | 0.5 | -142.2 | -141.0 | -1.2 |
| midpoint of related_pin_transition | 0.402 | 0.625 | -183.5 | -182.5 | -1.0 |
| midpoint of related_pin_transition | 0.402 | 0.75 | -222.0 | -221.0 | -1.0 |
| midpoint of related_pin_transition | 0.402 | 1 | -292.2 | -291.5 | -0.8 |
| midpoint of related_pin_transition | 0.402 | 1.25 | -356.5 | -355.5 | -1.0 |
| midpoint of related_pin_transition | 0.402 | 1.5 | -415.5 | -414.5 | -1.0 |
| midpoint of related_pin_transition | 0.625 | 0.01 | 86.8 | 88.0 | -1.2 |
| midpoint of related_pin_transition | 0.625 | 0.042667 | 72.5 | 73.5 | -1.0 |
| midpoint of related_pin_transition | 0.625 | 0.075333 | 57.0 | 58.5 | -1.5 |
| midpoint of related_pin_transition | 0.625 | 0.23867 | -16.0 | -15.0 | -1.0 |
| midpoint of related_pin_transition | 0.625 | 0.36933 | -68.5 | -67.5 | -1.0 |
| midpoint of related_pin_transition | 0.625 | 0.5 | -116.0 | -115.0 | -1.0 |
| midpoint of related_pin_transition | 0.625 | 0.625 | -157.2 | -156.0 | -1.2 |
| midpoint of related_pin_transition | 0.625 | 0.75 | -196.0 | -195.0 | -1.0 |
| midpoint of related_pin_transition | 0.625 | 1 | -266.8 | -266.0 | -0.8 |
| midpoint of related_pin_transition | 0.625 | 1.25 | -331.5 | -330.5 | -1.0 |
| midpoint of related_pin_transition | 0.625 | 1.5 | -391.5 | -390.5 | -1.0 |
| midpoint of related_pin_transition | 0.9375 | 0.01 | 111.0 | 112.5 | -1.5 |
| midpoint of related_pin_transition | 0.9375 | 0.042667 | 96.8 | 98.0 | -1.2 |
| midpoint of related_pin_transition | 0.9375 | 0.075333 | 81.8 | 83.5 | -1.8 |
| midpoint of related_pin_transition | 0.9375 | 0.23867 | 8.8 | 10.5 | -1.8 |
| midpoint of related_pin_transition | 0.9375 | 0.36933 | -43.5 | -42.0 | -1.5 |
| midpoint of related_pin_transition | 0.9375 | 0.5 | -91.0 | -89.5 | -1.5 |
| midpoint of related_pin_transition | 0.9375 | 0.625 | -132.5 | -131.0 | -1.5 |
| midpoint of related_pin_transition | 0.9375 | 0.75 | -171.2 | -170.0 | -1.2 |
| midpoint of related_pin_transition | 0.9375 | 1 | -242.2 | -241.0 | -1.2 |
| midpoint of related_pin_transition | 0.9375 | 1.25 | -307.2 | -306.0 | -1.2 |
| midpoint of related_pin_transition | 0.9375 | 1.5 | -368.0 | -366.5 | -1.5 |
| midpoint of related_pin_transition | 1.3125 | 0.01 | 129.8 | 130.5 | -0.8 |
| midpoint of related_pin_transition | 1.3125 | 0.042667 | 115.5 | 116.5 | -1.0 |
| midpoint of related_pin_transition | 1.3125 | 0.075333 | 101.0 | 102.0 | -1.0 |
| midpoint of related_pin_transition | 1.3125 | 0.23867 | 28.5 | 29.5 | -1.0 |
| midpoint of related_pin_transition | 1.3125 | 0.36933 | -23.5 | -22.5 | -1.0 |
| midpoint of related_pin_transition | 1.3125 | 0.5 | -70.8 | -70.0 | -0.8 |
| midpoint of related_pin_transition | 1.3125 | 0.625 | -112.2 | -111.5 | -0.8 |
| midpoint of related_pin_transition | 1.3125 | 0.75 | -151.0 | -150.0 | -1.0 |
| midpoint of related_pin_transition | 1.3125 | 1 | -222.2 | -221.5 | -0.8 |
| midpoint of related_pin_transition | 1.3125 | 1.25 | -287.2 | -286.5 | -0.8 |
| midpoint of related_pin_transition | 1.3125 | 1.5 | -348.2 | -347.5 | -0.8 |
| midpoint of constrained_pin_transition | 0.01 | 0.026333 | -36.2 | -36.0 | -0.2 |
| midpoint of constrained_pin_transition | 0.042667 | 0.026333 | -25.5 | -25.5 | +0.0 |
| midpoint of constrained_pin_transition | 0.17333 | 0.026333 | 11.3 | 11.5 | -0.2 |
| midpoint of constrained_pin_transition | 0.304 | 0.026333 | 38.5 | 38.5 | +0.0 |
| midpoint of constrained_pin_transition | 0.5 | 0.026333 | 67.3 | 67.5 | -0.2 |
| midpoint of constrained_pin_transition | 0.75 | 0.026333 | 92.0 | 92.0 | +0.0 |
| midpoint of constrained_pin_transition | 1.125 | 0.026333 | 115.8 | 116.0 | -0.2 |
| midpoint of constrained_pin_transition | 1.5 | 0.026333 | 129.5 | 129.5 | +0.0 |
| midpoint of constrained_pin_transition | 0.01 | 0.059 | -50.2 | -50.0 | -0.2 |
| midpoint of constrained_pin_transition | 0.042667 | 0.059 | -39.2 | -39.0 | -0.2 |
| midpoint of constrained_pin_transition | 0.17333 | 0.059 | -2.8 | -2.5 | -0.2 |
| midpoint of constrained_pin_transition | 0.304 | 0.059 | 24.0 | 24.0 | +0.0 |
| midpoint of constrained_pin_transition | 0.5 | 0.059 | 52.2 | 52.0 | +0.2 |
| midpoint of constrained_pin_transition | 0.75 | 0.059 | 77.2 | 77.0 | +0.2 |
| midpoint of constrained_pin_transition | 1.125 | 0.059 | 101.2 | 101.0 | +0.2 |
| midpoint of constrained_pin_transition | 1.5 | 0.059 | 115.2 | 115.5 | -0.2 |
| midpoint of constrained_pin_transition | 0.01 | 0.157 | -94.2 | -95.0 | +0.8 |
| midpoint of constrained_pin_transition | 0.042667 | 0.157 | -83.0 | -83.5 | +0.5 |
| midpoint of constrained_pin_transition | 0.17333 | 0.157 | -46.0 | -46.5 | +0.5 |
| midpoint of constrained_pin_transition | 0.304 | 0.157 | -19.7 | -20.5 | +0.8 |
| midpoint of constrained_pin_transition | 0.5 | 0.157 | 8.0 | 7.5 | +0.5 |
| midpoint of constrained_pin_transition | 0.75 | 0.157 | 33.0 | 32.5 | +0.5 |
| midpoint of constrained_pin_transition | 1.125 | 0.157 | 57.5 | 56.5 | +1.0 |
| midpoint of constrained_pin_transition | 1.5 | 0.157 | 72.0 | 71.5 | +0.5 |
| midpoint of constrained_pin_transition | 0.01 | 0.304 | -157.2 | -158.0 | +0.8 |
| midpoint of constrained_pin_transition | 0.042667 | 0.304 | -146.0 | -147.0 | +1.0 |
| midpoint of constrained_pin_transition | 0.17333 | 0.304 | -108.5 | -109.0 | +0.5 |
| midpoint of constrained_pin_transition | 0.304 | 0.304 | -82.5 | -83.0 | +0.5 |
| midpoint of constrained_pin_transition | 0.5 | 0.304 | -54.8 | -55.5 | +0.8 |
| midpoint of constrained_pin_transition | 0.75 | 0.304 | -29.8 | -30.5 | +0.7 |
| midpoint of constrained_pin_transition | 1.125 | 0.304 | -5.0 | -5.5 | +0.5 |
| midpoint of constrained_pin_transition | 1.5 | 0.304 | 10.0 | 9.5 | +0.5 |
| midpoint of constrained_pin_transition | 0.01 | 0.43466 | -206.5 | -207.5 | +1.0 |
| midpoint of constrained_pin_transition | 0.042667 | 0.43466 | -195.5 | -196.0 | +0.5 |
| midpoint of constrained_pin_transition | 0.17333 | 0.43466 | -158.5 | -159.0 | +0.5 |
| midpoint of constrained_pin_transition | 0.304 | 0.43466 | -132.5 | -133.0 | +0.5 |
| midpoint of constrained_pin_transition | 0.5 | 0.43466 | -104.7 | -105.5 | +0.8 |
| midpoint of constrained_pin_transition | 0.75 | 0.43466 | -79.7 | -80.5 | +0.8 |
| midpoint of constrained_pin_transition | 1.125 | 0.43466 | -54.7 | -55.5 | +0.8 |
| midpoint of constrained_pin_transition | 1.5 | 0.43466 | -39.5 | -40.0 | +0.5 |
| midpoint of constrained_pin_transition | 0.01 | 0.5625 | -249.5 | -250.0 | +0.5 |
| midpoint of constrained_pin_transition | 0.042667 | 0.5625 | -238.5 | -239.0 | +0.5 |
| midpoint of constrained_pin_transition | 0.17333 | 0.5625 | -202.5 | -202.5 | +0.0 |
| midpoint of constrained_pin_transition | 0.304 | 0.5625 | -176.8 | -177.0 | +0.2 |
| midpoint of constrained_pin_transition | 0.5 | 0.5625 | -149.0 | -149.5 | +0.5 |
| midpoint of constrained_pin_transition | 0.75 | 0.5625 | -124.2 | -124.5 | +0.3 |
| midpoint of constrained_pin_transition | 1.125 | 0.5625 | -99.2 | -99.5 | +0.2 |
| midpoint of constrained_pin_transition | 1.5 | 0.5625 | -83.8 | -84.0 | +0.2 |
| midpoint of constrained_pin_transition | 0.01 | 0.6875 | -287.8 | -288.0 | +0.2 |
| midpoint of constrained_pin_transition | 0.042667 | 0.6875 | -277.0 | -277.5 | +0.5 |
| midpoint of constrained_pin_transition | 0.17333 | 0.6875 | -242.0 | -242.0 | +0.0 |
| midpoint of constrained_pin_transition | 0.304 | 0.6875 | -216.5 | -217.0 | +0.5 |
| midpoint of constrained_pin_transition | 0.5 | 0.6875 | -189.0 | -189.5 | +0.5 |
| midpoint of constrained_pin_transition | 0.75 | 0.6875 | -164.2 | -164.5 | +0.2 |
| midpoint of constrained_pin_transition | 1.125 | 0.6875 | -139.5 | -140.0 | +0.5 |
| midpoint of constrained_pin_transition | 1.5 | 0.6875 | -123.8 | -124.0 | +0.3 |
| midpoint of constrained_pin_transition | 0.01 | 0.875 | -338.5 | -339.5 | +1.0 |
| midpoint of constrained_pin_transition | 0.042667 | 0.875 | -328.2 | -329.5 | +1.2 |
| midpoint of constrained_pin_transition | 0.17333 | 0.875 | -295.5 | -296.5 | +1.0 |
| midpoint of constrained_pin_transition | 0.304 | 0.875 | -270.5 | -271.5 | +1.0 |
| midpoint of constrained_pin_transition | 0.5 | 0.875 | -243.8 | -244.5 | +0.7 |
| midpoint of constrained_pin_transition | 0.75 | 0.875 | -219.0 | -220.0 | +1.0 |
| midpoint of constrained_pin_transition | 1.125 | 0.875 | -194.5 | -195.5 | +1.0 |
| midpoint of constrained_pin_transition | 1.5 | 0.875 | -178.8 | -179.5 | +0.8 |
| midpoint of constrained_pin_transition | 0.01 | 1.125 | -399.8 | -400.5 | +0.8 |
| midpoint of constrained_pin_transition | 0.042667 | 1.125 | -390.0 | -391.0 | +1.0 |
| midpoint of constrained_pin_transition | 0.17333 | 1.125 | -361.0 | -361.5 | +0.5 |
| midpoint of constrained_pin_transition | 0.304 | 1.125 | -337.5 | -338.0 | +0.5 |
| midpoint of constrained_pin_transition | 0.5 | 1.125 | -311.2 | -312.0 | +0.8 |
| midpoint of constrained_pin_transition | 0.75 | 1.125 | -287.0 | -288.0 | +1.0 |
| midpoint of constrained_pin_transition | 1.125 | 1.125 | -262.5 | -263.5 | +1.0 |
| midpoint of constrained_pin_transition | 1.5 | 1.125 | -247.0 | -247.5 | +0.5 |
| midpoint of constrained_pin_transition | 0.01 | 1.375 | -454.0 | -454.5 | +0.5 |
| midpoint of constrained_pin_transition | 0.042667 | 1.375 | -444.8 | -445.5 | +0.8 |
| midpoint of constrained_pin_transition | 0.17333 | 1.375 | -420.2 | -421.0 | +0.8 |
| midpoint of constrained_pin_transition | 0.304 | 1.375 | -398.8 | -399.0 | +0.2 |
| midpoint of constrained_pin_transition | 0.5 | 1.375 | -373.2 | -374.0 | +0.8 |
| midpoint of constrained_pin_transition | 0.75 | 1.375 | -349.8 | -350.0 | +0.2 |
| midpoint of constrained_pin_transition | 1.125 | 1.375 | -325.5 | -326.0 | +0.5 |
| midpoint of constrained_pin_transition | 1.5 | 1.375 | -310.0 | -310.5 | +0.5 |

Worst cell centre -1.8 ps at related_pin_transition 0.9375, constrained_pin_transition 0.059.
Worst midpoint of related_pin_transition -1.8 ps at related_pin_transition 0.9375, constrained_pin_transition 0.075333.
Worst midpoint of constrained_pin_transition +1.2 ps at related_pin_transition 0.042667, constrained_pin_transition 0.875.
