Made by `ocflop capacitance --kit ihp-sg13g2 --report reports/ihp/capacitance.md --write-kit --jobs 1` at commit d2ea795 on 2026-12-22.

# Pin capacitance of sg13g2_dfrbp_1

Kit ihp-sg13g2, corner typ_1p20V_25C. Every input edge is measured in named states, each set up by the other pins and checked on the outputs before a value is taken. The pin's source is a straight ramp of 161 ps, the kit's slew of 96.6 ps (the index value nearest 100 ps), and we take two charges, each over the swing. The edge figure is the charge from the start to the end of the ramp, and the whole swing is the charge from 10 ps before the edge until 2.4 ns after it, when the cell (and Q) has settled.

Then sg13g2_inv_1, its input at the same slew, drives the pin in each state, and copies of it drive plain capacitors of both figures and of 0.25, 0.5, 1.5, 3 times the smaller or larger. The delay-matched value is the capacitor that gives the inverter's 50 % delay, interpolated between those runs. An edge with several states writes the larger figure over its states, and that capacitor is judged against the delay of its slowest state. The figure nearer that delay is written, and the choice is frozen for each pin and edge in ihp-sg13g2.toml. Values are in fF, and the kit's come from its own Liberty, for comparison only.

| pin | edge | state | edge figure | whole swing | delay-matched | kit | written | choice |
|---|---|---|---|---|---|---|---|---|
| CLK | rise | D=1, Q=0, so the edge captures | 3.578 | 3.748 | 2.731 | 2.97 | 3.578 | edge |
| CLK | fall | D=1, Q=1 after the capturing edge | 3.434 | 3.749 | 2.644 | 2.536 | 3.434 | edge |
| RESET_B | fall | Q=1, so Q is cleared | 4.333 | 4.612 | 3.771 | 5.075 | 4.333 | edge |
| RESET_B | rise | CLK=0, D=1 | 4.194 | 4.487 | 3.552 | 5.215 | 4.194 | edge |
| D | rise | CLK=0, Q=0 | 1.439 | 1.72 | 1.178 | 1.417 | 1.669 | edge |
| D | fall | CLK=0, Q=0 | 1.454 | 1.72 | 1.228 | 1.682 | 1.672 | edge |
| D | rise | CLK=1, Q=0 | 1.669 | 1.72 | 1.152 | 1.417 | 1.669 | edge |
| D | fall | CLK=1, Q=1 | 1.672 | 1.72 | 1.197 | 1.682 | 1.672 | edge |

## Delay match

Delay of the inverter into each written candidate's capacitor against its delay into the pin, with the chosen figure in bold. A capacitor matches within 2 %.

| pin | edge | inverter delay | edge capacitor | whole-swing capacitor | written / whole swing |
|---|---|---|---|---|---|
| CLK | rise | 49.76 ps | **+9.30 %** | +10.93 % | 0.955 |
| CLK | fall | 47.54 ps | **+8.12 %** | +10.96 % | 0.916 |
| RESET_B | fall | 52.61 ps | **+4.79 %** | +6.84 % | 0.939 |
| RESET_B | rise | 53.97 ps | **+6.13 %** | +8.58 % | 0.935 |
| D | rise | 40.49 ps | **+8.27 %** | +9.09 % | 0.970 |
| D | fall | 40.09 ps | **+6.66 %** | +7.33 % | 0.972 |

The written figure of CLK rise, CLK fall, RESET_B fall, RESET_B rise, D rise, D fall misses the inverter's delay by more than 2 %, because neither figure comes within it.
Every written figure lies within a factor of 1.25 of the whole-swing charge (the farthest is CLK fall at 0.916 of it), so signoff's capacitance check can compare them as they are.

## Time step

Both decks were run again at 0.39986p, a fifth of their step of 1.9993p, with the same capacitors on the inverter copies. A figure may move by 0.5 % and a delay by 0.5 % or 0.25 ps.

| quantity | count | worst shift | median shift |
|---|---|---|---|
| figures | 16 | 0.094 % | 0.038 % |
| delays | 56 | 0.053 % (0.020 ps) | 0.021 % (0.010 ps) |

Every figure and delay lies within its bound, so the step of 1.9993p is kept.
