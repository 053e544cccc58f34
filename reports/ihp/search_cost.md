Made by `ocflop bench-search --kit ihp-sg13g2 --against 6373c8e --jobs 2 --folder build/bs-ihp --report reports/ihp/search_cost.md` at commit 39a5958 on 2026-12-21.

| tree | constraint points | search decks | transients a point | CPU s a point | bench sweep transients | whole char CPU s |
|---|---|---|---|---|---|---|
| 6373c8e | 64 | 4 | 10.31 | 15.81 | 174 | 1375 |
| 39a5958 | 64 | 1 | 8.41 | 6.89 | 174 | 925 |

Constraint entries against the data committed at 6373c8e, in ps:

| table | largest move | at index_1, index_2 |
|---|---|---|
| hold_rising fall_constraint | +1.250 | 2.5074, 2.5074 |
| hold_rising rise_constraint | +0.937 | 2.5074, 0.51636 |
| setup_rising fall_constraint | +0.375 | 0.51636, 0.0186 |
| setup_rising rise_constraint | +0.188 | 0.51636, 1.263 |

Entries that moved by 0.5 ps or more, bisected again to 0.1 ps with this tree's rest of 1 ns before the test and with the rest that the decks of 6373c8e gave them. Each shift column bounds how far the boundary of that run lies from the committed search's.

| table | index_1, index_2 | committed | this tree | fine | shift between | earlier rest | fine | shift between |
|---|---|---|---|---|---|---|---|---|
| hold_rising fall_constraint | 0.51636, 2.5074 | 54.412 | 54.912 | 54.443 | -0.069 and +0.531 | 2.50 ns | 54.365 | -0.147 and +0.453 |
| hold_rising fall_constraint | 1.263, 0.51636 | -200.588 | -199.588 | -199.979 | +0.509 and +1.109 | 3.06 ns | -200.604 | -0.116 and +0.484 |
| hold_rising fall_constraint | 1.263, 1.263 | -148.088 | -147.588 | -147.588 | +0.400 and +1.000 | 3.69 ns | -148.213 | -0.225 and +0.375 |
| hold_rising fall_constraint | 2.5074, 0.51636 | -327.463 | -326.588 | -326.744 | +0.619 and +1.219 | 4.10 ns | -327.760 | -0.397 and +0.203 |
| hold_rising fall_constraint | 2.5074, 1.263 | -291.838 | -290.588 | -291.057 | +0.681 and +1.281 | 4.72 ns | -292.150 | -0.412 and +0.188 |
| hold_rising fall_constraint | 2.5074, 2.5074 | -234.338 | -233.088 | -233.322 | +0.916 and +1.516 | 5.76 ns | -234.494 | -0.256 and +0.344 |
| hold_rising rise_constraint | 0.51636, 1.263 | -100.036 | -99.474 | -99.943 | -0.007 and +0.593 | 2.54 ns | -100.177 | -0.241 and +0.359 |
| hold_rising rise_constraint | 1.263, 0.0186 | -214.724 | -213.974 | -214.365 | +0.259 and +0.859 | 2.65 ns | -214.990 | -0.366 and +0.234 |
| hold_rising rise_constraint | 1.263, 1.263 | -195.974 | -195.474 | -195.708 | +0.166 and +0.766 | 3.69 ns | -196.099 | -0.225 and +0.375 |
| hold_rising rise_constraint | 2.5074, 0.0186 | -264.099 | -263.474 | -263.708 | +0.291 and +0.891 | 3.69 ns | -264.724 | -0.725 and -0.125 |
| hold_rising rise_constraint | 2.5074, 0.51636 | -311.911 | -310.974 | -311.208 | +0.603 and +1.203 | 4.10 ns | -311.990 | -0.179 and +0.421 |
| hold_rising rise_constraint | 2.5074, 1.263 | -294.099 | -293.474 | -293.708 | +0.291 and +0.891 | 4.72 ns | -294.412 | -0.413 and +0.187 |
| hold_rising rise_constraint | 2.5074, 2.5074 | -262.536 | -261.974 | -262.208 | +0.228 and +0.828 | 5.76 ns | -262.833 | -0.397 and +0.203 |
