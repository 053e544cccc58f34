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

### Final grid, 4 x 4

| point | constrained_pin_transition | related_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|---|
| centre | 0.26748 | 0.26748 | -81.1 | -93.0 | +11.9 |
| centre | 0.26748 | 0.88968 | -49.3 | -63.0 | +13.7 |
| centre | 0.26748 | 1.8852 | -16.8 | -30.0 | +13.2 |
| centre | 0.88968 | 0.26748 | -179.8 | -192.0 | +12.2 |
| centre | 0.88968 | 0.88968 | -161.7 | -167.0 | +5.3 |
| centre | 0.88968 | 1.8852 | -130.3 | -135.0 | +4.7 |
| centre | 1.8852 | 0.26748 | -252.7 | -268.5 | +15.8 |
| centre | 1.8852 | 0.88968 | -255.6 | -262.0 | +6.4 |
| centre | 1.8852 | 1.8852 | -228.1 | -232.5 | +4.4 |
| midpoint of constrained_pin_transition | 0.26748 | 0.0186 | -97.7 | -116.0 | +18.3 |
| midpoint of constrained_pin_transition | 0.26748 | 0.51636 | -64.5 | -79.5 | +15.0 |
| midpoint of constrained_pin_transition | 0.26748 | 1.263 | -34.2 | -49.5 | +15.3 |
| midpoint of constrained_pin_transition | 0.26748 | 2.5074 | 0.5 | -13.5 | +14.0 |
| midpoint of constrained_pin_transition | 0.88968 | 0.0186 | -183.7 | -189.0 | +5.3 |
| midpoint of constrained_pin_transition | 0.88968 | 0.51636 | -176.0 | -182.5 | +6.5 |
| midpoint of constrained_pin_transition | 0.88968 | 1.263 | -147.5 | -154.0 | +6.5 |
| midpoint of constrained_pin_transition | 0.88968 | 2.5074 | -113.2 | -119.0 | +5.8 |
| midpoint of constrained_pin_transition | 1.8852 | 0.0186 | -238.7 | -243.5 | +4.8 |
| midpoint of constrained_pin_transition | 1.8852 | 0.51636 | -266.7 | -273.0 | +6.3 |
| midpoint of constrained_pin_transition | 1.8852 | 1.263 | -244.5 | -250.0 | +5.5 |
| midpoint of constrained_pin_transition | 1.8852 | 2.5074 | -211.7 | -217.0 | +5.3 |
| midpoint of related_pin_transition | 0.0186 | 0.26748 | -20.7 | -13.5 | -7.2 |
| midpoint of related_pin_transition | 0.51636 | 0.26748 | -141.5 | -141.5 | +0.0 |
| midpoint of related_pin_transition | 1.263 | 0.26748 | -218.2 | -227.5 | +9.3 |
| midpoint of related_pin_transition | 2.5074 | 0.26748 | -287.2 | -296.0 | +8.8 |
| midpoint of related_pin_transition | 0.0186 | 0.88968 | 15.8 | 17.5 | -1.7 |
| midpoint of related_pin_transition | 0.51636 | 0.88968 | -114.5 | -113.0 | -1.5 |
| midpoint of related_pin_transition | 1.263 | 0.88968 | -209.0 | -208.5 | -0.5 |
| midpoint of related_pin_transition | 2.5074 | 0.88968 | -302.2 | -304.0 | +1.8 |
| midpoint of related_pin_transition | 0.0186 | 1.8852 | 48.5 | 50.0 | -1.5 |
| midpoint of related_pin_transition | 0.51636 | 1.8852 | -82.2 | -81.0 | -1.2 |
| midpoint of related_pin_transition | 1.263 | 1.8852 | -178.5 | -177.0 | -1.5 |
| midpoint of related_pin_transition | 2.5074 | 1.8852 | -277.7 | -277.0 | -0.7 |

Worst cell centre +15.8 ps at constrained_pin_transition 1.8852, related_pin_transition 0.26748.
Worst midpoint of constrained_pin_transition +18.3 ps at constrained_pin_transition 0.26748, related_pin_transition 0.0186.
Worst midpoint of related_pin_transition +9.3 ps at constrained_pin_transition 1.263, related_pin_transition 0.26748.

## DF-QF: setup_rising fall_constraint

### Final grid, 4 x 4

| point | constrained_pin_transition | related_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|---|
| centre | 0.26748 | 0.26748 | 145.8 | 138.5 | +7.3 |
| centre | 0.26748 | 0.88968 | 42.3 | 47.5 | -5.2 |
| centre | 0.26748 | 1.8852 | -39.3 | -33.5 | -5.8 |
| centre | 0.88968 | 0.26748 | 313.4 | 304.0 | +9.4 |
| centre | 0.88968 | 0.88968 | 210.4 | 214.5 | -4.1 |
| centre | 0.88968 | 1.8852 | 127.4 | 131.5 | -4.1 |
| centre | 1.8852 | 0.26748 | 476.3 | 463.5 | +12.8 |
| centre | 1.8852 | 0.88968 | 374.4 | 378.0 | -3.6 |
| centre | 1.8852 | 1.8852 | 293.7 | 298.0 | -4.3 |
| midpoint of constrained_pin_transition | 0.26748 | 0.0186 | 208.8 | 220.5 | -11.7 |
| midpoint of constrained_pin_transition | 0.26748 | 0.51636 | 82.8 | 94.0 | -11.2 |
| midpoint of constrained_pin_transition | 0.26748 | 1.263 | 1.8 | 12.0 | -10.2 |
| midpoint of constrained_pin_transition | 0.26748 | 2.5074 | -80.4 | -70.5 | -9.9 |
| midpoint of constrained_pin_transition | 0.88968 | 0.0186 | 375.6 | 384.5 | -8.9 |
| midpoint of constrained_pin_transition | 0.88968 | 0.51636 | 251.3 | 261.0 | -9.7 |
| midpoint of constrained_pin_transition | 0.88968 | 1.263 | 169.6 | 178.5 | -8.9 |
| midpoint of constrained_pin_transition | 0.88968 | 2.5074 | 85.3 | 94.0 | -8.7 |
| midpoint of constrained_pin_transition | 1.8852 | 0.0186 | 538.8 | 546.5 | -7.7 |
| midpoint of constrained_pin_transition | 1.8852 | 0.51636 | 413.8 | 422.0 | -8.2 |
| midpoint of constrained_pin_transition | 1.8852 | 1.263 | 335.1 | 343.5 | -8.4 |
| midpoint of constrained_pin_transition | 1.8852 | 2.5074 | 252.3 | 260.5 | -8.2 |
| midpoint of related_pin_transition | 0.0186 | 0.26748 | 56.1 | 36.5 | +19.6 |
| midpoint of related_pin_transition | 0.51636 | 0.26748 | 235.6 | 217.0 | +18.6 |
| midpoint of related_pin_transition | 1.263 | 0.26748 | 391.3 | 372.0 | +19.3 |
| midpoint of related_pin_transition | 2.5074 | 0.26748 | 561.3 | 538.5 | +22.8 |
| midpoint of related_pin_transition | 0.0186 | 0.88968 | -46.9 | -52.0 | +5.1 |
| midpoint of related_pin_transition | 0.51636 | 0.88968 | 131.6 | 126.0 | +5.6 |
| midpoint of related_pin_transition | 1.263 | 0.88968 | 289.3 | 284.0 | +5.3 |
| midpoint of related_pin_transition | 2.5074 | 0.88968 | 459.6 | 455.0 | +4.6 |
| midpoint of related_pin_transition | 0.0186 | 1.8852 | -126.9 | -131.5 | +4.6 |
| midpoint of related_pin_transition | 0.51636 | 1.8852 | 48.3 | 43.5 | +4.8 |
| midpoint of related_pin_transition | 1.263 | 1.8852 | 206.6 | 202.0 | +4.6 |
| midpoint of related_pin_transition | 2.5074 | 1.8852 | 380.8 | 376.5 | +4.3 |

Worst cell centre +12.8 ps at constrained_pin_transition 1.8852, related_pin_transition 0.26748.
Worst midpoint of constrained_pin_transition -11.7 ps at constrained_pin_transition 0.26748, related_pin_transition 0.0186.
Worst midpoint of related_pin_transition +22.8 ps at constrained_pin_transition 2.5074, related_pin_transition 0.26748.

## DF-QR: hold_rising fall_constraint

### Final grid, 4 x 4

| point | constrained_pin_transition | related_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|---|
| centre | 0.26748 | 0.26748 | -45.0 | -50.0 | +5.0 |
| centre | 0.26748 | 0.88968 | 31.3 | 20.5 | +10.8 |
| centre | 0.26748 | 1.8852 | 98.4 | 88.0 | +10.4 |
| centre | 0.88968 | 0.26748 | -168.2 | -174.0 | +5.8 |
| centre | 0.88968 | 0.88968 | -110.5 | -115.0 | +4.5 |
| centre | 0.88968 | 1.8852 | -47.5 | -52.5 | +5.0 |
| centre | 1.8852 | 0.26748 | -268.7 | -285.5 | +16.8 |
| centre | 1.8852 | 0.88968 | -241.1 | -247.0 | +5.9 |
| centre | 1.8852 | 1.8852 | -188.1 | -193.5 | +5.4 |
| midpoint of constrained_pin_transition | 0.26748 | 0.0186 | -89.3 | -110.0 | +20.7 |
| midpoint of constrained_pin_transition | 0.26748 | 0.51636 | -0.6 | -16.0 | +15.4 |
| midpoint of constrained_pin_transition | 0.26748 | 1.263 | 63.2 | 49.0 | +14.2 |
| midpoint of constrained_pin_transition | 0.26748 | 2.5074 | 133.7 | 120.5 | +13.2 |
| midpoint of constrained_pin_transition | 0.88968 | 0.0186 | -197.3 | -203.5 | +6.2 |
| midpoint of constrained_pin_transition | 0.88968 | 0.51636 | -139.1 | -147.0 | +7.9 |
| midpoint of constrained_pin_transition | 0.88968 | 1.263 | -81.8 | -89.0 | +7.2 |
| midpoint of constrained_pin_transition | 0.88968 | 2.5074 | -13.1 | -20.5 | +7.4 |
| midpoint of constrained_pin_transition | 1.8852 | 0.0186 | -274.3 | -278.5 | +4.2 |
| midpoint of constrained_pin_transition | 1.8852 | 0.51636 | -263.1 | -270.0 | +6.9 |
| midpoint of constrained_pin_transition | 1.8852 | 1.263 | -219.1 | -226.0 | +6.9 |
| midpoint of constrained_pin_transition | 1.8852 | 2.5074 | -157.1 | -164.0 | +6.9 |
| midpoint of related_pin_transition | 0.0186 | 0.26748 | 28.4 | 42.5 | -14.1 |
| midpoint of related_pin_transition | 0.51636 | 0.26748 | -118.3 | -110.0 | -8.3 |
| midpoint of related_pin_transition | 1.263 | 0.26748 | -218.1 | -222.5 | +4.4 |
| midpoint of related_pin_transition | 2.5074 | 0.26748 | -319.3 | -335.5 | +16.2 |
| midpoint of related_pin_transition | 0.0186 | 0.88968 | 109.9 | 114.0 | -4.1 |
| midpoint of related_pin_transition | 0.51636 | 0.88968 | -47.3 | -43.5 | -3.8 |
| midpoint of related_pin_transition | 1.263 | 0.88968 | -173.6 | -171.5 | -2.1 |
| midpoint of related_pin_transition | 2.5074 | 0.88968 | -308.6 | -309.0 | +0.4 |
| midpoint of related_pin_transition | 0.0186 | 1.8852 | 177.4 | 180.5 | -3.1 |
| midpoint of related_pin_transition | 0.51636 | 1.8852 | 19.4 | 22.5 | -3.1 |
| midpoint of related_pin_transition | 1.263 | 1.8852 | -114.3 | -112.0 | -2.3 |
| midpoint of related_pin_transition | 2.5074 | 1.8852 | -261.8 | -261.0 | -0.8 |

Worst cell centre +16.8 ps at constrained_pin_transition 1.8852, related_pin_transition 0.26748.
Worst midpoint of constrained_pin_transition +20.7 ps at constrained_pin_transition 0.26748, related_pin_transition 0.0186.
Worst midpoint of related_pin_transition +16.2 ps at constrained_pin_transition 2.5074, related_pin_transition 0.26748.
