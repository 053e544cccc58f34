Made by `ocflop time-step --kit ihp-sg13g2 --lib liberty/ihp/typ_1p20V_25C.lib --report-in reports/ihp/constraint_midpoints.md --search-steps 4.9991p 2.4996p --report reports/ihp/time_step.md --jobs 4` at commit d2ea795 on 2026-12-22.

# Time step of the ihp-sg13g2 decks

Every figure below was run at a deck's largest time step and again at a fifth of it. A constraint search is judged on its tcQ crossing, the time where tcQ meets 1.10 x tccq, interpolated between the two ends of its final bracket. The searches run at the four corner entries of every D table of the Liberty and at the off-grid gate's points of the judging report, each bracketed by 8 ps around the Liberty's value at both steps. The CLK->Q delay decks run at the corners of their tables. A step is kept while every crossing moves by at most 0.25 ps, and every delay and slew by at most 0.5 % or 0.25 ps. The shift is the value at a fifth of the step less the value at the step, in ps.

## Searches at 4.9991p, delay decks at 1.9993p

| figures | count | worst shift (ps) | at | median shift (ps) | limit | result |
|---|---|---|---|---|---|---|
| constraint corners | 16 | +0.722 | sg13g2_dfrbp_1 DR-QF (2.5074, 0.0186) | 0.075 | 0.25 ps | fail |
| gate points | 16 | +0.462 | sg13g2_dfrbp_1 DR-QF (1.5037, 0.22721) | 0.093 | 0.25 ps | fail |
| delay corners | 16 | -0.105 | sg13g2_dfrbp_1 rise_transition (2.5074, 0.001) | 0.010 | 0.5 % or 0.25 ps | pass |

The searches keep 4.9991p: no. The delay decks keep 1.9993p: yes. The searches took 247 transients at 4.9991p and 247 at 0.99982p.

### Every figure

| figures | cell | table | index values (ns, pF) | at the step | at a fifth | shift | search value at the step, at a fifth |
|---|---|---|---|---|---|---|---|
| constraint corners | sg13g2_dfrbp_1 | DR-QR | 0.0186, 0.0186 | 120.456 | 120.445 | -0.011 | 120.5, 120.5 |
| constraint corners | sg13g2_dfrbp_1 | DR-QR | 0.0186, 2.5074 | -36.644 | -36.419 | +0.225 | -36.5, -36.0 |
| constraint corners | sg13g2_dfrbp_1 | DR-QR | 2.5074, 0.0186 | 564.228 | 564.120 | -0.107 | 564.5, 564.5 |
| constraint corners | sg13g2_dfrbp_1 | DR-QR | 2.5074, 2.5074 | 321.503 | 321.539 | +0.036 | 322.0, 322.0 |
| constraint corners | sg13g2_dfrbp_1 | DR-QF | 0.0186, 0.0186 | -42.309 | -42.158 | +0.151 | -42.0, -42.0 |
| constraint corners | sg13g2_dfrbp_1 | DR-QF | 0.0186, 2.5074 | 65.676 | 65.483 | -0.194 | 66.0, 65.5 |
| constraint corners | sg13g2_dfrbp_1 | DR-QF | 2.5074, 0.0186 | -263.753 | -263.031 | +0.722 | -263.5, -263.0 |
| constraint corners | sg13g2_dfrbp_1 | DR-QF | 2.5074, 2.5074 | -262.242 | -262.218 | +0.025 | -262.0, -262.0 |
| constraint corners | sg13g2_dfrbp_1 | DF-QF | 0.0186, 0.0186 | 119.318 | 119.357 | +0.039 | 119.5, 119.5 |
| constraint corners | sg13g2_dfrbp_1 | DF-QF | 0.0186, 2.5074 | -167.632 | -167.497 | +0.135 | -167.5, -167.0 |
| constraint corners | sg13g2_dfrbp_1 | DF-QF | 2.5074, 0.0186 | 624.811 | 624.839 | +0.028 | 625.0, 625.0 |
| constraint corners | sg13g2_dfrbp_1 | DF-QF | 2.5074, 2.5074 | 339.833 | 339.857 | +0.023 | 340.0, 340.0 |
| constraint corners | sg13g2_dfrbp_1 | DF-QR | 0.0186, 0.0186 | -21.041 | -21.019 | +0.022 | -21.0, -21.0 |
| constraint corners | sg13g2_dfrbp_1 | DF-QR | 0.0186, 2.5074 | 212.180 | 212.060 | -0.120 | 212.5, 212.5 |
| constraint corners | sg13g2_dfrbp_1 | DF-QR | 2.5074, 0.0186 | -312.172 | -312.214 | -0.043 | -312.0, -312.0 |
| constraint corners | sg13g2_dfrbp_1 | DF-QR | 2.5074, 2.5074 | -233.375 | -233.247 | +0.127 | -233.0, -233.0 |
| gate points | sg13g2_dfrbp_1 | DR-QR | 0.492135, 0.130929 | 237.986 | 238.011 | +0.024 | 238.0, 238.5 |
| gate points | sg13g2_dfrbp_1 | DR-QR | 1.7546, 0.17907 | 427.001 | 427.077 | +0.076 | 427.5, 427.5 |
| gate points | sg13g2_dfrbp_1 | DR-QR | 1.0019, 0.13093 | 337.305 | 337.416 | +0.111 | 337.5, 337.5 |
| gate points | sg13g2_dfrbp_1 | DR-QR | 2.3401, 2.25647 | 317.244 | 317.277 | +0.034 | 317.5, 317.5 |
| gate points | sg13g2_dfrbp_1 | DR-QF | 1.38335, 0.22721 | -234.854 | -234.428 | +0.426 | -234.5, -234.0 |
| gate points | sg13g2_dfrbp_1 | DR-QF | 0.63365, 0.14697 | -162.960 | -162.546 | +0.415 | -162.5, -162.5 |
| gate points | sg13g2_dfrbp_1 | DR-QF | 1.5037, 0.22721 | -242.695 | -242.233 | +0.462 | -242.5, -242.0 |
| gate points | sg13g2_dfrbp_1 | DR-QF | 2.3401, 2.25647 | -256.750 | -256.713 | +0.037 | -256.5, -256.5 |
| gate points | sg13g2_dfrbp_1 | DF-QF | 1.7546, 1.2579 | 325.538 | 325.560 | +0.022 | 326.0, 326.0 |
| gate points | sg13g2_dfrbp_1 | DF-QF | 1.7546, 0.75093 | 374.660 | 374.707 | +0.047 | 375.0, 375.0 |
| gate points | sg13g2_dfrbp_1 | DF-QF | 1.0019, 2.131 | 138.292 | 138.321 | +0.029 | 138.5, 138.5 |
| gate points | sg13g2_dfrbp_1 | DF-QF | 2.3401, 2.25647 | 333.757 | 333.791 | +0.034 | 334.0, 334.0 |
| gate points | sg13g2_dfrbp_1 | DF-QR | 1.7546, 0.114878 | -277.509 | -277.663 | -0.154 | -277.5, -277.5 |
| gate points | sg13g2_dfrbp_1 | DF-QR | 1.7546, 1.0019 | -226.229 | -226.089 | +0.141 | -226.0, -226.0 |
| gate points | sg13g2_dfrbp_1 | DF-QR | 2.5074, 0.050694 | -316.093 | -315.933 | +0.160 | -316.0, -315.5 |
| gate points | sg13g2_dfrbp_1 | DF-QR | 2.3401, 2.25647 | -227.101 | -226.976 | +0.125 | -227.0, -226.5 |
| delay corners | sg13g2_dfrbp_1 | cell_rise | 0.0186, 0.001 | 181.164 | 181.175 | +0.011 |  |
| delay corners | sg13g2_dfrbp_1 | cell_fall | 0.0186, 0.001 | 160.281 | 160.279 | -0.002 |  |
| delay corners | sg13g2_dfrbp_1 | rise_transition | 0.0186, 0.001 | 18.584 | 18.520 | -0.064 |  |
| delay corners | sg13g2_dfrbp_1 | fall_transition | 0.0186, 0.001 | 15.011 | 14.935 | -0.076 |  |
| delay corners | sg13g2_dfrbp_1 | cell_rise | 0.0186, 0.3 | 1008.890 | 1008.910 | +0.020 |  |
| delay corners | sg13g2_dfrbp_1 | cell_fall | 0.0186, 0.3 | 821.804 | 821.808 | +0.004 |  |
| delay corners | sg13g2_dfrbp_1 | rise_transition | 0.0186, 0.3 | 1206.990 | 1206.990 | +0.000 |  |
| delay corners | sg13g2_dfrbp_1 | fall_transition | 0.0186, 0.3 | 897.953 | 897.955 | +0.002 |  |
| delay corners | sg13g2_dfrbp_1 | cell_rise | 2.5074, 0.001 | 529.700 | 529.708 | +0.008 |  |
| delay corners | sg13g2_dfrbp_1 | cell_fall | 2.5074, 0.001 | 470.610 | 470.600 | -0.010 |  |
| delay corners | sg13g2_dfrbp_1 | rise_transition | 2.5074, 0.001 | 19.706 | 19.601 | -0.105 |  |
| delay corners | sg13g2_dfrbp_1 | fall_transition | 2.5074, 0.001 | 14.980 | 14.890 | -0.090 |  |
| delay corners | sg13g2_dfrbp_1 | cell_rise | 2.5074, 0.3 | 1357.650 | 1357.660 | +0.010 |  |
| delay corners | sg13g2_dfrbp_1 | cell_fall | 2.5074, 0.3 | 1132.160 | 1132.160 | +0.000 |  |
| delay corners | sg13g2_dfrbp_1 | rise_transition | 2.5074, 0.3 | 1206.990 | 1206.990 | +0.000 |  |
| delay corners | sg13g2_dfrbp_1 | fall_transition | 2.5074, 0.3 | 897.950 | 897.960 | +0.010 |  |

## Searches at 2.4996p, delay decks at 1.9993p

| figures | count | worst shift (ps) | at | median shift (ps) | limit | result |
|---|---|---|---|---|---|---|
| constraint corners | 16 | +0.165 | sg13g2_dfrbp_1 DR-QF (2.5074, 0.0186) | 0.018 | 0.25 ps | pass |
| gate points | 16 | +0.127 | sg13g2_dfrbp_1 DR-QF (1.5037, 0.22721) | 0.021 | 0.25 ps | pass |
| delay corners | 16 | -0.105 | sg13g2_dfrbp_1 rise_transition (2.5074, 0.001) | 0.010 | 0.5 % or 0.25 ps | pass |

The searches keep 2.4996p: yes. The delay decks keep 1.9993p: yes. The searches took 247 transients at 2.4996p and 247 at 0.49992p.

### Every figure

| figures | cell | table | index values (ns, pF) | at the step | at a fifth | shift | search value at the step, at a fifth |
|---|---|---|---|---|---|---|---|
| constraint corners | sg13g2_dfrbp_1 | DR-QR | 0.0186, 0.0186 | 120.451 | 120.446 | -0.005 | 120.5, 120.5 |
| constraint corners | sg13g2_dfrbp_1 | DR-QR | 0.0186, 2.5074 | -36.526 | -36.473 | +0.053 | -36.5, -36.0 |
| constraint corners | sg13g2_dfrbp_1 | DR-QR | 2.5074, 0.0186 | 564.143 | 564.123 | -0.020 | 564.5, 564.5 |
| constraint corners | sg13g2_dfrbp_1 | DR-QR | 2.5074, 2.5074 | 321.497 | 321.517 | +0.019 | 321.5, 322.0 |
| constraint corners | sg13g2_dfrbp_1 | DR-QF | 0.0186, 0.0186 | -42.186 | -42.153 | +0.032 | -42.0, -42.0 |
| constraint corners | sg13g2_dfrbp_1 | DR-QF | 0.0186, 2.5074 | 65.572 | 65.525 | -0.047 | 66.0, 66.0 |
| constraint corners | sg13g2_dfrbp_1 | DR-QF | 2.5074, 0.0186 | -263.153 | -262.988 | +0.165 | -263.0, -262.5 |
| constraint corners | sg13g2_dfrbp_1 | DR-QF | 2.5074, 2.5074 | -262.186 | -262.190 | -0.004 | -262.0, -262.0 |
| constraint corners | sg13g2_dfrbp_1 | DF-QF | 0.0186, 0.0186 | 119.349 | 119.359 | +0.010 | 119.5, 119.5 |
| constraint corners | sg13g2_dfrbp_1 | DF-QF | 0.0186, 2.5074 | -167.505 | -167.482 | +0.023 | -167.5, -167.0 |
| constraint corners | sg13g2_dfrbp_1 | DF-QF | 2.5074, 0.0186 | 624.840 | 624.856 | +0.016 | 625.0, 625.0 |
| constraint corners | sg13g2_dfrbp_1 | DF-QF | 2.5074, 2.5074 | 339.845 | 339.853 | +0.007 | 340.0, 340.0 |
| constraint corners | sg13g2_dfrbp_1 | DF-QR | 0.0186, 0.0186 | -21.018 | -21.016 | +0.002 | -21.0, -21.0 |
| constraint corners | sg13g2_dfrbp_1 | DF-QR | 0.0186, 2.5074 | 212.064 | 212.053 | -0.011 | 212.5, 212.5 |
| constraint corners | sg13g2_dfrbp_1 | DF-QR | 2.5074, 0.0186 | -312.192 | -312.207 | -0.015 | -312.0, -312.0 |
| constraint corners | sg13g2_dfrbp_1 | DF-QR | 2.5074, 2.5074 | -233.322 | -233.295 | +0.026 | -233.0, -233.0 |
| gate points | sg13g2_dfrbp_1 | DR-QR | 0.492135, 0.130929 | 238.002 | 238.022 | +0.021 | 238.5, 238.5 |
| gate points | sg13g2_dfrbp_1 | DR-QR | 1.7546, 0.17907 | 427.021 | 427.049 | +0.028 | 427.5, 427.5 |
| gate points | sg13g2_dfrbp_1 | DR-QR | 1.0019, 0.13093 | 337.381 | 337.402 | +0.021 | 337.5, 337.5 |
| gate points | sg13g2_dfrbp_1 | DR-QR | 2.3401, 2.25647 | 317.242 | 317.260 | +0.018 | 317.5, 317.5 |
| gate points | sg13g2_dfrbp_1 | DR-QF | 1.38335, 0.22721 | -234.529 | -234.434 | +0.095 | -234.5, -234.0 |
| gate points | sg13g2_dfrbp_1 | DR-QF | 0.63365, 0.14697 | -162.642 | -162.550 | +0.091 | -162.5, -162.5 |
| gate points | sg13g2_dfrbp_1 | DR-QF | 1.5037, 0.22721 | -242.369 | -242.242 | +0.127 | -242.0, -242.0 |
| gate points | sg13g2_dfrbp_1 | DR-QF | 2.3401, 2.25647 | -256.686 | -256.684 | +0.002 | -256.5, -256.5 |
| gate points | sg13g2_dfrbp_1 | DF-QF | 1.7546, 1.2579 | 325.569 | 325.578 | +0.009 | 326.0, 326.0 |
| gate points | sg13g2_dfrbp_1 | DF-QF | 1.7546, 0.75093 | 374.711 | 374.717 | +0.006 | 375.0, 375.0 |
| gate points | sg13g2_dfrbp_1 | DF-QF | 1.0019, 2.131 | 138.311 | 138.306 | -0.004 | 138.5, 138.5 |
| gate points | sg13g2_dfrbp_1 | DF-QF | 2.3401, 2.25647 | 333.779 | 333.793 | +0.015 | 334.0, 334.0 |
| gate points | sg13g2_dfrbp_1 | DF-QR | 1.7546, 0.114878 | -277.678 | -277.666 | +0.012 | -277.5, -277.5 |
| gate points | sg13g2_dfrbp_1 | DF-QR | 1.7546, 1.0019 | -226.147 | -226.093 | +0.054 | -226.0, -226.0 |
| gate points | sg13g2_dfrbp_1 | DF-QR | 2.5074, 0.050694 | -315.960 | -315.932 | +0.028 | -315.5, -315.5 |
| gate points | sg13g2_dfrbp_1 | DF-QR | 2.3401, 2.25647 | -227.053 | -227.020 | +0.034 | -227.0, -227.0 |
| delay corners | sg13g2_dfrbp_1 | cell_rise | 0.0186, 0.001 | 181.164 | 181.175 | +0.011 |  |
| delay corners | sg13g2_dfrbp_1 | cell_fall | 0.0186, 0.001 | 160.281 | 160.279 | -0.002 |  |
| delay corners | sg13g2_dfrbp_1 | rise_transition | 0.0186, 0.001 | 18.584 | 18.520 | -0.064 |  |
| delay corners | sg13g2_dfrbp_1 | fall_transition | 0.0186, 0.001 | 15.011 | 14.935 | -0.076 |  |
| delay corners | sg13g2_dfrbp_1 | cell_rise | 0.0186, 0.3 | 1008.890 | 1008.910 | +0.020 |  |
| delay corners | sg13g2_dfrbp_1 | cell_fall | 0.0186, 0.3 | 821.804 | 821.808 | +0.004 |  |
| delay corners | sg13g2_dfrbp_1 | rise_transition | 0.0186, 0.3 | 1206.990 | 1206.990 | +0.000 |  |
| delay corners | sg13g2_dfrbp_1 | fall_transition | 0.0186, 0.3 | 897.953 | 897.955 | +0.002 |  |
| delay corners | sg13g2_dfrbp_1 | cell_rise | 2.5074, 0.001 | 529.700 | 529.708 | +0.008 |  |
| delay corners | sg13g2_dfrbp_1 | cell_fall | 2.5074, 0.001 | 470.610 | 470.600 | -0.010 |  |
| delay corners | sg13g2_dfrbp_1 | rise_transition | 2.5074, 0.001 | 19.706 | 19.601 | -0.105 |  |
| delay corners | sg13g2_dfrbp_1 | fall_transition | 2.5074, 0.001 | 14.980 | 14.890 | -0.090 |  |
| delay corners | sg13g2_dfrbp_1 | cell_rise | 2.5074, 0.3 | 1357.650 | 1357.660 | +0.010 |  |
| delay corners | sg13g2_dfrbp_1 | cell_fall | 2.5074, 0.3 | 1132.160 | 1132.160 | +0.000 |  |
| delay corners | sg13g2_dfrbp_1 | rise_transition | 2.5074, 0.3 | 1206.990 | 1206.990 | +0.000 |  |
| delay corners | sg13g2_dfrbp_1 | fall_transition | 2.5074, 0.3 | 897.950 | 897.960 | +0.010 |  |
