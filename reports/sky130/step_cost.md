Made by `ocflop bench-search --kit sky130 --against ce7e73b --jobs 2 --folder build/bs27-sky130 --report build/bs27-sky130/step_cost.md` at commit bc499c3+changes on 2026-12-22.

| tree | constraint points | search decks | search transients | transients a point | CPU s a point | bench sweep transients | whole run CPU s |
|---|---|---|---|---|---|---|---|
| ce7e73b | 321 | 35 | 2642 | 8.23 | 1.79 | 174 | 702 |
| bc499c3 | 321 | 35 | 2642 | 8.23 | 3.27 | 174 | 1203 |

Constraint entries against the data committed at ce7e73b, in ps:

| table | largest move | at index_1, index_2 |
|---|---|---|
| hold_rising fall_constraint | +0.500 | 0.01, 0.5 |
| hold_rising rise_constraint | -0.500 | 0.075333, 0.01 |
| setup_rising fall_constraint | -0.500 | 0.01, 1.125 |
| setup_rising rise_constraint | +0.500 | 0.075333, 0.01 |

Entries that moved by 0.5 ps or more, bisected again to 0.1 ps with this tree's rest of 1 ns before the test and with the rest that the decks of ce7e73b gave them. Each shift column bounds how far the boundary of that run lies from the committed search's.

| table | index_1, index_2 | committed | this tree | fine | shift between | earlier rest | fine | shift between |
|---|---|---|---|---|---|---|---|---|
| hold_rising fall_constraint | 0.01, 0.5 | -230.000 | -229.500 | -229.938 | -0.038 and +0.562 | 2.00 ns | -229.938 | -0.038 and +0.562 |
| hold_rising fall_constraint | 0.01, 1 | -371.500 | -371.000 | -371.438 | -0.038 and +0.562 | 2.42 ns | -371.438 | -0.038 and +0.562 |
| hold_rising fall_constraint | 0.17333, 0.01 | 18.500 | 18.000 | 18.000 | -0.600 and +0.000 | 1.62 ns | 18.000 | -0.600 and +0.000 |
| hold_rising fall_constraint | 0.304, 0.01 | 46.000 | 45.500 | 45.375 | -0.725 and -0.125 | 1.64 ns | 45.375 | -0.725 and -0.125 |
| hold_rising fall_constraint | 0.304, 1 | -306.000 | -305.500 | -305.938 | -0.038 and +0.562 | 2.67 ns | -305.938 | -0.038 and +0.562 |
| hold_rising fall_constraint | 0.75, 0.01 | 99.500 | 99.000 | 99.000 | -0.600 and +0.000 | 1.70 ns | 99.000 | -0.600 and +0.000 |
| hold_rising fall_constraint | 0.75, 1 | -255.000 | -254.500 | -254.937 | -0.037 and +0.563 | 3.04 ns | -254.937 | -0.037 and +0.563 |
| hold_rising fall_constraint | 1.125, 0.075333 | 93.500 | 94.000 | 93.562 | -0.037 and +0.562 | 1.80 ns | 93.562 | -0.037 and +0.562 |
| hold_rising fall_constraint | 1.125, 0.36933 | -31.500 | -31.000 | -31.438 | -0.038 and +0.562 | 2.23 ns | -31.438 | -0.038 and +0.562 |
| hold_rising fall_constraint | 1.125, 1.25 | -295.500 | -295.000 | -295.437 | -0.037 and +0.563 | 3.56 ns | -295.500 | -0.100 and +0.500 |
| hold_rising rise_constraint | 0.075333, 0.01 | -19.000 | -19.500 | -19.500 | -0.600 and +0.000 | 1.62 ns | -19.500 | -0.600 and +0.000 |
| hold_rising rise_constraint | 0.075333, 0.108 | -53.000 | -52.500 | -52.938 | -0.038 and +0.562 | 1.73 ns | -52.938 | -0.038 and +0.562 |
| hold_rising rise_constraint | 0.14067, 0.108 | -41.000 | -40.500 | -40.938 | -0.038 and +0.562 | 1.79 ns | -41.000 | -0.100 and +0.500 |
| hold_rising rise_constraint | 1.5, 0.01 | 25.000 | 24.500 | 24.500 | -0.600 and +0.000 | 1.62 ns | 24.500 | -0.600 and +0.000 |
| setup_rising fall_constraint | 0.01, 0.304 | 244.500 | 244.000 | 243.938 | -0.662 and -0.062 | 1.84 ns | 243.938 | -0.662 and -0.062 |
| setup_rising fall_constraint | 0.01, 0.5 | 331.000 | 330.500 | 330.500 | -0.600 and +0.000 | 2.00 ns | 330.500 | -0.600 and +0.000 |
| setup_rising fall_constraint | 0.01, 0.625 | 381.500 | 381.000 | 380.938 | -0.662 and -0.062 | 2.11 ns | 380.938 | -0.662 and -0.062 |
| setup_rising fall_constraint | 0.01, 1.125 | 554.000 | 553.500 | 553.375 | -0.725 and -0.125 | 2.53 ns | 553.375 | -0.725 and -0.125 |
| setup_rising fall_constraint | 0.042667, 0.01 | 97.000 | 97.500 | 97.062 | -0.037 and +0.562 | 1.62 ns | 97.062 | -0.037 and +0.562 |
| setup_rising fall_constraint | 0.36933, 0.01 | 24.500 | 25.000 | 24.625 | +0.025 and +0.625 | 1.62 ns | 24.625 | +0.025 and +0.625 |
| setup_rising fall_constraint | 0.5, 0.01 | 7.000 | 7.500 | 7.062 | -0.037 and +0.562 | 1.60 ns | 7.062 | -0.037 and +0.562 |
| setup_rising fall_constraint | 0.625, 0.01 | -7.000 | -6.500 | -6.938 | -0.037 and +0.562 | 1.60 ns | -6.938 | -0.037 and +0.562 |
| setup_rising fall_constraint | 0.625, 0.075333 | 21.500 | 22.000 | 21.562 | -0.038 and +0.562 | 1.73 ns | 21.562 | -0.038 and +0.562 |
| setup_rising fall_constraint | 0.75, 0.01 | -19.000 | -18.500 | -18.688 | +0.212 and +0.812 | 1.62 ns | -18.625 | +0.275 and +0.875 |
| setup_rising fall_constraint | 1.25, 0.01 | -50.500 | -50.000 | -50.250 | +0.150 and +0.750 | 1.65 ns | -50.250 | +0.150 and +0.750 |
| setup_rising rise_constraint | 0.075333, 0.01 | 48.000 | 48.500 | 48.062 | -0.038 and +0.562 | 1.64 ns | 48.062 | -0.038 and +0.562 |
| setup_rising rise_constraint | 0.14067, 0.01 | 32.500 | 33.000 | 32.625 | +0.025 and +0.625 | 1.63 ns | 32.562 | -0.038 and +0.562 |
