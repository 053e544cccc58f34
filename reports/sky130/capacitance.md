Made by `ocflop capacitance --kit sky130 --report reports/sky130/capacitance.md --write-kit --jobs 1` at commit d2ea795 on 2026-12-22.

# Pin capacitance of sky130_fd_sc_hd__dfrtp_4

Kit sky130, corner tt_025C_1v80. Every input edge is measured in named states, each set up by the other pins and checked on the outputs before a value is taken. The pin's source is a straight ramp of 204.1 ps, the kit's slew of 122.474 ps (the index value nearest 100 ps), and we take two charges, each over the swing. The edge figure is the charge from the start to the end of the ramp, and the whole swing is the charge from 10 ps before the edge until 2.4 ns after it, when the cell (and Q) has settled.

Then sky130_fd_sc_hd__inv_1, its input at the same slew, drives the pin in each state, and copies of it drive plain capacitors of both figures and of 0.25, 0.5, 1.5, 3 times the smaller or larger. The delay-matched value is the capacitor that gives the inverter's 50 % delay, interpolated between those runs. An edge with several states writes the larger figure over its states, and that capacitor is judged against the delay of its slowest state. The figure nearer that delay is written, and the choice is frozen for each pin and edge in sky130.toml. Values are in fF, and the kit's come from its own Liberty, for comparison only.

| pin | edge | state | edge figure | whole swing | delay-matched | kit | written | choice |
|---|---|---|---|---|---|---|---|---|
| CLK | rise | D=1, Q=0, so the edge captures | 1.922 | 2.071 | 1.708 | 1.87 | 1.922 | edge |
| CLK | fall | D=1, Q=1 after the capturing edge | 1.706 | 2.071 | 1.554 | 1.718 | 1.706 | edge |
| RESET_B | fall | Q=1, so Q is cleared | 3.76 | 3.913 | 3.652 | 3.484 | 3.76 | edge |
| RESET_B | rise | CLK=0, D=1 | 3.77 | 3.788 | 3.721 | 3.638 | 3.77 | edge |
| D | rise | CLK=0, Q=0 | 2.086 | 2.152 | 1.838 | 2.006 | 2.146 | edge |
| D | fall | CLK=0, Q=0 | 1.872 | 2.152 | 1.796 | 1.949 | 2.014 | edge |
| D | rise | CLK=1, Q=0 | 2.146 | 2.152 | 1.805 | 2.006 | 2.146 | edge |
| D | fall | CLK=1, Q=1 | 2.014 | 2.152 | 1.791 | 1.949 | 2.014 | edge |

## Delay match

Delay of the inverter into each written candidate's capacitor against its delay into the pin, with the chosen figure in bold. A capacitor matches within 2 %.

| pin | edge | inverter delay | edge capacitor | whole-swing capacitor | written / whole swing |
|---|---|---|---|---|---|
| CLK | rise | 82.30 ps | **+2.84 %** | +4.63 % | 0.928 |
| CLK | fall | 41.54 ps | **+3.13 %** | +9.80 % | 0.824 |
| RESET_B | fall | 56.03 ps | **+1.29 %** | +2.89 % | 0.961 |
| RESET_B | rise | 100.54 ps | **+0.43 %** | +0.57 % | 0.995 |
| D | rise | 83.61 ps | **+3.86 %** | +3.93 % | 0.997 |
| D | fall | 43.49 ps | **+3.91 %** | +6.25 % | 0.936 |

The written figure of CLK rise, CLK fall, D rise, D fall misses the inverter's delay by more than 2 %, because neither figure comes within it.
Every written figure lies within a factor of 1.25 of the whole-swing charge (the farthest is CLK fall at 0.824 of it), so signoff's capacitance check can compare them as they are.

## Time step

Both decks were run again at 0.39986p, a fifth of their step of 1.9993p, with the same capacitors on the inverter copies. A figure may move by 0.5 % and a delay by 0.5 % or 0.25 ps.

| quantity | count | worst shift | median shift |
|---|---|---|---|
| figures | 16 | 0.105 % | 0.048 % |
| delays | 56 | 0.032 % (0.010 ps) | 0.010 % (0.010 ps) |

Every figure and delay lies within its bound, so the step of 1.9993p is kept.
