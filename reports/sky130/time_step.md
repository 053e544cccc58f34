Made by `ocflop time-step --kit sky130 --lib liberty/sky130/tt_025C_1v80.lib --report-in reports/sky130/constraint_midpoints.md --search-steps 4.9991p 2.4996p --report reports/sky130/time_step.md --jobs 2` at commit d2ea795 on 2026-12-22.

# Time step of the sky130 decks

Every figure below was run at a deck's largest time step and again at a fifth of it. A constraint search is judged on its tcQ crossing, the time where tcQ meets 1.10 x tccq, interpolated between the two ends of its final bracket. The searches run at the four corner entries of every D table of the Liberty and at the off-grid gate's points of the judging report, each bracketed by 8 ps around the Liberty's value at both steps. The CLK->Q delay decks run at the corners of their tables. A step is kept while every crossing moves by at most 0.25 ps, and every delay and slew by at most 0.5 % or 0.25 ps. The shift is the value at a fifth of the step less the value at the step, in ps.

## Searches at 4.9991p, delay decks at 1.9993p

| figures | count | worst shift (ps) | at | median shift (ps) | limit | result |
|---|---|---|---|---|---|---|
| constraint corners | 16 | +0.364 | sky130_fd_sc_hd__dfrtp_4 DF-QF (1.5, 0.01) | 0.168 | 0.25 ps | fail |
| gate points | 16 | +0.231 | sky130_fd_sc_hd__dfrtp_4 DF-QR (1.375, 1.41667) | 0.042 | 0.25 ps | pass |
| delay corners | 16 | -0.042 | sky130_fd_sc_hd__dfrtp_4 rise_transition (1.5, 0.0005) | 0.012 | 0.5 % or 0.25 ps | pass |

The searches keep 4.9991p: no. The delay decks keep 1.9993p: yes. The searches took 247 transients at 4.9991p and 247 at 0.99982p.

### Every figure

| figures | cell | table | index values (ns, pF) | at the step | at a fifth | shift | search value at the step, at a fifth |
|---|---|---|---|---|---|---|---|
| constraint corners | sky130_fd_sc_hd__dfrtp_4 | DR-QR | 0.01, 0.01 | 72.099 | 72.145 | +0.046 | 72.5, 72.5 |
| constraint corners | sky130_fd_sc_hd__dfrtp_4 | DR-QR | 0.01, 1.5 | 262.174 | 262.060 | -0.114 | 262.5, 262.5 |
| constraint corners | sky130_fd_sc_hd__dfrtp_4 | DR-QR | 1.5, 0.01 | -5.857 | -5.678 | +0.180 | -5.5, -5.5 |
| constraint corners | sky130_fd_sc_hd__dfrtp_4 | DR-QR | 1.5, 1.5 | 150.092 | 150.079 | -0.013 | 150.5, 150.5 |
| constraint corners | sky130_fd_sc_hd__dfrtp_4 | DR-QF | 0.01, 0.01 | -38.094 | -38.065 | +0.029 | -38.0, -38.0 |
| constraint corners | sky130_fd_sc_hd__dfrtp_4 | DR-QF | 0.01, 1.5 | -190.706 | -190.548 | +0.158 | -190.5, -190.5 |
| constraint corners | sky130_fd_sc_hd__dfrtp_4 | DR-QF | 1.5, 0.01 | 24.620 | 24.417 | -0.203 | 25.0, 24.5 |
| constraint corners | sky130_fd_sc_hd__dfrtp_4 | DR-QF | 1.5, 1.5 | -115.171 | -115.135 | +0.036 | -115.0, -115.0 |
| constraint corners | sky130_fd_sc_hd__dfrtp_4 | DF-QF | 0.01, 0.01 | 108.636 | 108.766 | +0.129 | 109.0, 109.0 |
| constraint corners | sky130_fd_sc_hd__dfrtp_4 | DF-QF | 0.01, 1.5 | 663.760 | 663.541 | -0.219 | 664.0, 664.0 |
| constraint corners | sky130_fd_sc_hd__dfrtp_4 | DF-QF | 1.5, 0.01 | -59.955 | -59.591 | +0.364 | -59.5, -59.5 |
| constraint corners | sky130_fd_sc_hd__dfrtp_4 | DF-QF | 1.5, 1.5 | 472.794 | 472.752 | -0.042 | 473.0, 473.0 |
| constraint corners | sky130_fd_sc_hd__dfrtp_4 | DF-QR | 0.01, 0.01 | -29.761 | -29.961 | -0.200 | -29.5, -29.5 |
| constraint corners | sky130_fd_sc_hd__dfrtp_4 | DF-QR | 0.01, 1.5 | -479.760 | -479.583 | +0.177 | -479.5, -479.5 |
| constraint corners | sky130_fd_sc_hd__dfrtp_4 | DF-QR | 1.5, 0.01 | 136.500 | 136.171 | -0.329 | 136.5, 136.5 |
| constraint corners | sky130_fd_sc_hd__dfrtp_4 | DF-QR | 1.5, 1.5 | -340.751 | -340.523 | +0.229 | -340.5, -340.5 |
| gate points | sky130_fd_sc_hd__dfrtp_4 | DR-QR | 0.0426665, 1.3125 | 241.112 | 241.122 | +0.010 | 241.5, 241.5 |
| gate points | sky130_fd_sc_hd__dfrtp_4 | DR-QR | 0.042666, 0.01 | 58.793 | 58.979 | +0.186 | 59.0, 59.0 |
| gate points | sky130_fd_sc_hd__dfrtp_4 | DR-QR | 0.5, 0.059 | 18.253 | 18.250 | -0.003 | 18.5, 18.5 |
| gate points | sky130_fd_sc_hd__dfrtp_4 | DR-QR | 1.375, 1.375 | 145.571 | 145.571 | -0.000 | 146.0, 146.0 |
| gate points | sky130_fd_sc_hd__dfrtp_4 | DR-QF | 0.0426665, 0.9375 | -161.589 | -161.533 | +0.056 | -161.5, -161.5 |
| gate points | sky130_fd_sc_hd__dfrtp_4 | DR-QF | 0.38567, 1.5 | -128.468 | -128.462 | +0.005 | -128.0, -128.0 |
| gate points | sky130_fd_sc_hd__dfrtp_4 | DR-QF | 0.14067, 0.9375 | -137.640 | -137.593 | +0.047 | -137.5, -137.5 |
| gate points | sky130_fd_sc_hd__dfrtp_4 | DR-QF | 1.375, 1.375 | -111.219 | -111.183 | +0.036 | -111.0, -111.0 |
| gate points | sky130_fd_sc_hd__dfrtp_4 | DF-QF | 0.18967, 0.0426665 | 70.202 | 70.269 | +0.067 | 70.5, 70.5 |
| gate points | sky130_fd_sc_hd__dfrtp_4 | DF-QF | 0.091668, 1.125 | 523.907 | 523.908 | +0.001 | 524.0, 524.0 |
| gate points | sky130_fd_sc_hd__dfrtp_4 | DF-QF | 0.01, 1.3125 | 610.185 | 609.959 | -0.226 | 610.5, 610.0 |
| gate points | sky130_fd_sc_hd__dfrtp_4 | DF-QF | 1.41667, 1.375 | 441.356 | 441.307 | -0.049 | 441.5, 441.5 |
| gate points | sky130_fd_sc_hd__dfrtp_4 | DF-QR | 0.9375, 0.059 | 90.509 | 90.515 | +0.007 | 91.0, 91.0 |
| gate points | sky130_fd_sc_hd__dfrtp_4 | DF-QR | 0.9375, 0.075333 | 83.001 | 83.024 | +0.023 | 83.5, 83.5 |
| gate points | sky130_fd_sc_hd__dfrtp_4 | DF-QR | 0.042667, 0.875 | -329.703 | -329.620 | +0.084 | -329.5, -329.5 |
| gate points | sky130_fd_sc_hd__dfrtp_4 | DF-QR | 1.375, 1.41667 | -325.341 | -325.110 | +0.231 | -325.0, -325.0 |
| delay corners | sky130_fd_sc_hd__dfrtp_4 | cell_rise | 0.01, 0.0005 | 370.350 | 370.374 | +0.024 |  |
| delay corners | sky130_fd_sc_hd__dfrtp_4 | cell_fall | 0.01, 0.0005 | 465.126 | 465.130 | +0.004 |  |
| delay corners | sky130_fd_sc_hd__dfrtp_4 | rise_transition | 0.01, 0.0005 | 40.336 | 40.306 | -0.030 |  |
| delay corners | sky130_fd_sc_hd__dfrtp_4 | fall_transition | 0.01, 0.0005 | 53.234 | 53.230 | -0.004 |  |
| delay corners | sky130_fd_sc_hd__dfrtp_4 | cell_rise | 0.01, 0.551157 | 1428.070 | 1428.100 | +0.030 |  |
| delay corners | sky130_fd_sc_hd__dfrtp_4 | cell_fall | 0.01, 0.551157 | 1026.440 | 1026.440 | +0.000 |  |
| delay corners | sky130_fd_sc_hd__dfrtp_4 | rise_transition | 0.01, 0.551157 | 1465.240 | 1465.240 | +0.000 |  |
| delay corners | sky130_fd_sc_hd__dfrtp_4 | fall_transition | 0.01, 0.551157 | 613.660 | 613.660 | +0.000 |  |
| delay corners | sky130_fd_sc_hd__dfrtp_4 | cell_rise | 1.5, 0.0005 | 594.322 | 594.309 | -0.013 |  |
| delay corners | sky130_fd_sc_hd__dfrtp_4 | cell_fall | 1.5, 0.0005 | 679.763 | 679.733 | -0.030 |  |
| delay corners | sky130_fd_sc_hd__dfrtp_4 | rise_transition | 1.5, 0.0005 | 40.414 | 40.372 | -0.042 |  |
| delay corners | sky130_fd_sc_hd__dfrtp_4 | fall_transition | 1.5, 0.0005 | 53.280 | 53.260 | -0.020 |  |
| delay corners | sky130_fd_sc_hd__dfrtp_4 | cell_rise | 1.5, 0.551157 | 1652.080 | 1652.070 | -0.010 |  |
| delay corners | sky130_fd_sc_hd__dfrtp_4 | cell_fall | 1.5, 0.551157 | 1241.130 | 1241.100 | -0.030 |  |
| delay corners | sky130_fd_sc_hd__dfrtp_4 | rise_transition | 1.5, 0.551157 | 1465.240 | 1465.240 | +0.000 |  |
| delay corners | sky130_fd_sc_hd__dfrtp_4 | fall_transition | 1.5, 0.551157 | 613.650 | 613.660 | +0.010 |  |

## Searches at 2.4996p, delay decks at 1.9993p

| figures | count | worst shift (ps) | at | median shift (ps) | limit | result |
|---|---|---|---|---|---|---|
| constraint corners | 16 | +0.090 | sky130_fd_sc_hd__dfrtp_4 DF-QR (1.5, 1.5) | 0.042 | 0.25 ps | pass |
| gate points | 16 | +0.095 | sky130_fd_sc_hd__dfrtp_4 DF-QR (1.375, 1.41667) | 0.015 | 0.25 ps | pass |
| delay corners | 16 | -0.042 | sky130_fd_sc_hd__dfrtp_4 rise_transition (1.5, 0.0005) | 0.012 | 0.5 % or 0.25 ps | pass |

The searches keep 2.4996p: yes. The delay decks keep 1.9993p: yes. The searches took 247 transients at 2.4996p and 247 at 0.49992p.

### Every figure

| figures | cell | table | index values (ns, pF) | at the step | at a fifth | shift | search value at the step, at a fifth |
|---|---|---|---|---|---|---|---|
| constraint corners | sky130_fd_sc_hd__dfrtp_4 | DR-QR | 0.01, 0.01 | 72.135 | 72.145 | +0.009 | 72.5, 72.5 |
| constraint corners | sky130_fd_sc_hd__dfrtp_4 | DR-QR | 0.01, 1.5 | 262.098 | 262.056 | -0.042 | 262.5, 262.5 |
| constraint corners | sky130_fd_sc_hd__dfrtp_4 | DR-QR | 1.5, 0.01 | -5.727 | -5.674 | +0.053 | -5.5, -5.5 |
| constraint corners | sky130_fd_sc_hd__dfrtp_4 | DR-QR | 1.5, 1.5 | 150.110 | 150.106 | -0.004 | 150.5, 150.5 |
| constraint corners | sky130_fd_sc_hd__dfrtp_4 | DR-QF | 0.01, 0.01 | -38.074 | -38.063 | +0.011 | -38.0, -38.0 |
| constraint corners | sky130_fd_sc_hd__dfrtp_4 | DR-QF | 0.01, 1.5 | -190.595 | -190.544 | +0.052 | -190.5, -190.5 |
| constraint corners | sky130_fd_sc_hd__dfrtp_4 | DR-QF | 1.5, 0.01 | 24.482 | 24.420 | -0.063 | 24.5, 24.5 |
| constraint corners | sky130_fd_sc_hd__dfrtp_4 | DR-QF | 1.5, 1.5 | -115.163 | -115.163 | +0.000 | -115.0, -115.0 |
| constraint corners | sky130_fd_sc_hd__dfrtp_4 | DF-QF | 0.01, 0.01 | 108.770 | 108.785 | +0.015 | 109.0, 109.0 |
| constraint corners | sky130_fd_sc_hd__dfrtp_4 | DF-QF | 0.01, 1.5 | 663.597 | 663.536 | -0.061 | 664.0, 664.0 |
| constraint corners | sky130_fd_sc_hd__dfrtp_4 | DF-QF | 1.5, 0.01 | -59.653 | -59.577 | +0.075 | -59.5, -59.5 |
| constraint corners | sky130_fd_sc_hd__dfrtp_4 | DF-QF | 1.5, 1.5 | 472.802 | 472.785 | -0.018 | 473.0, 473.0 |
| constraint corners | sky130_fd_sc_hd__dfrtp_4 | DF-QR | 0.01, 0.01 | -29.952 | -29.970 | -0.019 | -29.5, -29.5 |
| constraint corners | sky130_fd_sc_hd__dfrtp_4 | DF-QR | 0.01, 1.5 | -479.622 | -479.568 | +0.054 | -479.5, -479.5 |
| constraint corners | sky130_fd_sc_hd__dfrtp_4 | DF-QR | 1.5, 0.01 | 136.212 | 136.171 | -0.042 | 136.5, 136.5 |
| constraint corners | sky130_fd_sc_hd__dfrtp_4 | DF-QR | 1.5, 1.5 | -340.676 | -340.586 | +0.090 | -340.5, -340.5 |
| gate points | sky130_fd_sc_hd__dfrtp_4 | DR-QR | 0.0426665, 1.3125 | 241.119 | 241.123 | +0.004 | 241.5, 241.5 |
| gate points | sky130_fd_sc_hd__dfrtp_4 | DR-QR | 0.042666, 0.01 | 58.929 | 58.981 | +0.052 | 59.0, 59.0 |
| gate points | sky130_fd_sc_hd__dfrtp_4 | DR-QR | 0.5, 0.059 | 18.249 | 18.242 | -0.007 | 18.5, 18.5 |
| gate points | sky130_fd_sc_hd__dfrtp_4 | DR-QR | 1.375, 1.375 | 145.593 | 145.584 | -0.009 | 146.0, 146.0 |
| gate points | sky130_fd_sc_hd__dfrtp_4 | DR-QF | 0.0426665, 0.9375 | -161.548 | -161.536 | +0.012 | -161.5, -161.5 |
| gate points | sky130_fd_sc_hd__dfrtp_4 | DR-QF | 0.38567, 1.5 | -128.440 | -128.463 | -0.023 | -128.0, -128.0 |
| gate points | sky130_fd_sc_hd__dfrtp_4 | DR-QF | 0.14067, 0.9375 | -137.602 | -137.604 | -0.002 | -137.5, -137.5 |
| gate points | sky130_fd_sc_hd__dfrtp_4 | DR-QF | 1.375, 1.375 | -111.208 | -111.209 | -0.001 | -111.0, -111.0 |
| gate points | sky130_fd_sc_hd__dfrtp_4 | DF-QF | 0.18967, 0.0426665 | 70.251 | 70.275 | +0.024 | 70.5, 70.5 |
| gate points | sky130_fd_sc_hd__dfrtp_4 | DF-QF | 0.091668, 1.125 | 523.903 | 523.928 | +0.024 | 524.0, 524.0 |
| gate points | sky130_fd_sc_hd__dfrtp_4 | DF-QF | 0.01, 1.3125 | 610.016 | 609.963 | -0.053 | 610.5, 610.0 |
| gate points | sky130_fd_sc_hd__dfrtp_4 | DF-QF | 1.41667, 1.375 | 441.363 | 441.342 | -0.021 | 441.5, 441.5 |
| gate points | sky130_fd_sc_hd__dfrtp_4 | DF-QR | 0.9375, 0.059 | 90.505 | 90.519 | +0.013 | 91.0, 91.0 |
| gate points | sky130_fd_sc_hd__dfrtp_4 | DF-QR | 0.9375, 0.075333 | 83.009 | 83.026 | +0.017 | 83.5, 83.5 |
| gate points | sky130_fd_sc_hd__dfrtp_4 | DF-QR | 0.042667, 0.875 | -329.631 | -329.630 | +0.001 | -329.5, -329.5 |
| gate points | sky130_fd_sc_hd__dfrtp_4 | DF-QR | 1.375, 1.41667 | -325.262 | -325.167 | +0.095 | -325.0, -325.0 |
| delay corners | sky130_fd_sc_hd__dfrtp_4 | cell_rise | 0.01, 0.0005 | 370.350 | 370.374 | +0.024 |  |
| delay corners | sky130_fd_sc_hd__dfrtp_4 | cell_fall | 0.01, 0.0005 | 465.126 | 465.130 | +0.004 |  |
| delay corners | sky130_fd_sc_hd__dfrtp_4 | rise_transition | 0.01, 0.0005 | 40.336 | 40.306 | -0.030 |  |
| delay corners | sky130_fd_sc_hd__dfrtp_4 | fall_transition | 0.01, 0.0005 | 53.234 | 53.230 | -0.004 |  |
| delay corners | sky130_fd_sc_hd__dfrtp_4 | cell_rise | 0.01, 0.551157 | 1428.070 | 1428.100 | +0.030 |  |
| delay corners | sky130_fd_sc_hd__dfrtp_4 | cell_fall | 0.01, 0.551157 | 1026.440 | 1026.440 | +0.000 |  |
| delay corners | sky130_fd_sc_hd__dfrtp_4 | rise_transition | 0.01, 0.551157 | 1465.240 | 1465.240 | +0.000 |  |
| delay corners | sky130_fd_sc_hd__dfrtp_4 | fall_transition | 0.01, 0.551157 | 613.660 | 613.660 | +0.000 |  |
| delay corners | sky130_fd_sc_hd__dfrtp_4 | cell_rise | 1.5, 0.0005 | 594.322 | 594.309 | -0.013 |  |
| delay corners | sky130_fd_sc_hd__dfrtp_4 | cell_fall | 1.5, 0.0005 | 679.763 | 679.733 | -0.030 |  |
| delay corners | sky130_fd_sc_hd__dfrtp_4 | rise_transition | 1.5, 0.0005 | 40.414 | 40.372 | -0.042 |  |
| delay corners | sky130_fd_sc_hd__dfrtp_4 | fall_transition | 1.5, 0.0005 | 53.280 | 53.260 | -0.020 |  |
| delay corners | sky130_fd_sc_hd__dfrtp_4 | cell_rise | 1.5, 0.551157 | 1652.080 | 1652.070 | -0.010 |  |
| delay corners | sky130_fd_sc_hd__dfrtp_4 | cell_fall | 1.5, 0.551157 | 1241.130 | 1241.100 | -0.030 |  |
| delay corners | sky130_fd_sc_hd__dfrtp_4 | rise_transition | 1.5, 0.551157 | 1465.240 | 1465.240 | +0.000 |  |
| delay corners | sky130_fd_sc_hd__dfrtp_4 | fall_transition | 1.5, 0.551157 | 613.650 | 613.660 | +0.010 |  |
