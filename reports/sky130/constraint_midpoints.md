# Constraint midpoints of sky130_fd_sc_hd__dfrtp_4

Made by `ocflop --build build/mid-sky130b midpoints --kit sky130 --data data/sky130/tt_025C_1v80.csv.gz --cases DR-QR DF-QF DR-QF DF-QR --jobs 4 --report reports/sky130/constraint_midpoints.md` at commit 3107c2a on 2026-12-20 from `data/sky130/tt_025C_1v80.csv.gz`.

Each row is the centre of one cell of the table. The interpolated value is what STA reads between the four grid entries (bilinear), the simulated one is a fresh bisection at that point with the same criterion. Times in ps, slews in ns.

## DR-QR: setup_rising rise_constraint

| related_pin_transition | constrained_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|
| 0.255 | 0.255 | 90.8 | 86.1 | +4.7 |
| 0.255 | 1 | 179.8 | 167.6 | +12.2 |
| 1 | 0.255 | 48.1 | 55.9 | -7.8 |
| 1 | 1 | 128.4 | 130.6 | -2.2 |

Largest difference 12.2 ps.

## DF-QF: setup_rising fall_constraint

| related_pin_transition | constrained_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|
| 0.255 | 0.255 | 167.2 | 155.0 | +12.2 |
| 0.255 | 1 | 441.3 | 441.0 | +0.3 |
| 1 | 0.255 | 80.4 | 74.8 | +5.6 |
| 1 | 1 | 349.0 | 352.1 | -3.1 |

Largest difference 12.2 ps.

## DR-QF: hold_rising rise_constraint

| related_pin_transition | constrained_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|
| 0.255 | 0.255 | -58.2 | -59.7 | +1.6 |
| 0.255 | 1 | -132.0 | -125.5 | -6.6 |
| 1 | 0.255 | -24.7 | -33.1 | +8.4 |
| 1 | 1 | -95.3 | -97.8 | +2.5 |

Largest difference 8.4 ps.

## DF-QR: hold_rising fall_constraint

| related_pin_transition | constrained_pin_transition | interpolated | simulated | difference |
|---|---|---|---|---|
| 0.255 | 0.255 | -78.3 | -71.7 | -6.6 |
| 0.255 | 1 | -310.2 | -314.0 | +3.7 |
| 1 | 0.255 | 4.9 | 7.4 | -2.5 |
| 1 | 1 | -233.8 | -237.3 | +3.4 |

Largest difference 6.6 ps.
