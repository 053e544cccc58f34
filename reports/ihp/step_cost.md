Made by `ocflop bench-search --kit ihp-sg13g2 --against ce7e73b --jobs 2 --folder build/bs27-ihp --report build/bs27-ihp/step_cost.md` at commit bc499c3+changes on 2026-12-22.

| tree | constraint points | search decks | search transients | transients a point | CPU s a point | bench sweep transients | whole run CPU s |
|---|---|---|---|---|---|---|---|
| ce7e73b | 553 | 59 | 4919 | 8.90 | 4.01 | 174 | 2415 |
| bc499c3 | 553 | 59 | 4909 | 8.88 | 7.57 | 174 | 4396 |

Constraint entries against the data committed at ce7e73b, in ps:

| table | largest move | at index_1, index_2 |
|---|---|---|
| hold_rising fall_constraint | +0.500 | 0.51636, 0.17907 |
| hold_rising rise_constraint | +1.000 | 2.0055, 0.0186 |
| setup_rising fall_constraint | +0.500 | 0.0186, 0.14697 |
| setup_rising rise_constraint | +0.500 | 2.5074, 0.082787 |

Entries that moved by 0.5 ps or more, bisected again to 0.1 ps with this tree's rest of 1 ns before the test and with the rest that the decks of ce7e73b gave them. Each shift column bounds how far the boundary of that run lies from the committed search's.

| table | index_1, index_2 | committed | this tree | fine | shift between | earlier rest | fine | shift between |
|---|---|---|---|---|---|---|---|---|
| hold_rising fall_constraint | 0.0186, 0.082787 | 1.500 | 1.000 | 1.000 | -0.600 and +0.000 | 1.61 ns | 0.938 | -0.662 and -0.062 |
| hold_rising fall_constraint | 0.0186, 0.17907 | 26.000 | 25.500 | 25.500 | -0.600 and +0.000 | 1.64 ns | 25.375 | -0.725 and -0.125 |
| hold_rising fall_constraint | 0.0186, 1.0019 | 123.500 | 123.000 | 123.000 | -0.600 and +0.000 | 1.73 ns | 122.938 | -0.662 and -0.062 |
| hold_rising fall_constraint | 0.0186, 1.7546 | 173.500 | 173.000 | 172.938 | -0.662 and -0.062 | 1.78 ns | 172.938 | -0.662 and -0.062 |
| hold_rising fall_constraint | 0.51636, 0.17907 | -125.000 | -124.500 | -124.938 | -0.038 and +0.562 | 2.16 ns | -125.188 | -0.288 and +0.312 |
| hold_rising fall_constraint | 0.51636, 1.0019 | -35.000 | -34.500 | -34.875 | +0.025 and +0.625 | 2.48 ns | -35.188 | -0.288 and +0.312 |
| hold_rising fall_constraint | 0.75093, 0.40372 | -136.000 | -135.500 | -135.938 | -0.038 and +0.562 | 2.54 ns | -136.312 | -0.412 and +0.188 |
| hold_rising fall_constraint | 1.0019, 0.082787 | -210.500 | -210.000 | -210.438 | -0.038 and +0.562 | 2.48 ns | -210.875 | -0.475 and +0.125 |
| hold_rising fall_constraint | 1.0019, 0.17907 | -200.500 | -200.000 | -200.438 | -0.038 and +0.562 | 2.56 ns | -200.875 | -0.475 and +0.125 |
| hold_rising fall_constraint | 1.0019, 0.27535 | -189.000 | -188.500 | -188.938 | -0.038 and +0.562 | 2.64 ns | -189.438 | -0.538 and +0.062 |
| hold_rising fall_constraint | 1.263, 0.14697 | -233.500 | -233.000 | -233.438 | -0.038 and +0.562 | 2.75 ns | -234.000 | -0.600 and +0.000 |
| hold_rising fall_constraint | 1.263, 0.17907 | -231.000 | -230.500 | -230.938 | -0.038 and +0.562 | 2.78 ns | -231.500 | -0.600 and +0.000 |
| hold_rising fall_constraint | 1.263, 0.51636 | -200.000 | -199.500 | -199.875 | +0.025 and +0.625 | 3.06 ns | -200.500 | -0.600 and +0.000 |
| hold_rising fall_constraint | 1.5037, 0.17907 | -255.500 | -255.000 | -255.375 | +0.025 and +0.625 | 2.98 ns | -256.063 | -0.663 and -0.063 |
| hold_rising fall_constraint | 1.5037, 1.0019 | -196.000 | -195.500 | -195.938 | -0.038 and +0.562 | 3.67 ns | -196.688 | -0.788 and -0.188 |
| hold_rising fall_constraint | 2.0055, 0.40372 | -288.500 | -288.000 | -288.375 | +0.025 and +0.625 | 3.59 ns | -289.250 | -0.850 and -0.250 |
| hold_rising fall_constraint | 2.0055, 0.75093 | -268.000 | -267.500 | -267.938 | -0.038 and +0.562 | 3.88 ns | -268.875 | -0.975 and -0.375 |
| hold_rising fall_constraint | 2.5074, 0.21116 | -336.000 | -335.500 | -335.813 | +0.087 and +0.687 | 3.85 ns | -336.875 | -0.975 and -0.375 |
| hold_rising rise_constraint | 0.0186, 0.51636 | 1.000 | 0.500 | 0.500 | -0.600 and +0.000 | 1.61 ns | 0.438 | -0.662 and -0.062 |
| hold_rising rise_constraint | 0.11488, 1.7546 | 11.500 | 12.000 | 11.562 | -0.037 and +0.562 | 1.78 ns | 11.438 | -0.162 and +0.438 |
| hold_rising rise_constraint | 0.17907, 0.0186 | -97.000 | -96.500 | -96.688 | +0.213 and +0.812 | 1.74 ns | -96.875 | +0.025 and +0.625 |
| hold_rising rise_constraint | 0.17907, 0.17907 | -76.000 | -75.500 | -75.875 | +0.025 and +0.625 | 1.88 ns | -76.062 | -0.162 and +0.438 |
| hold_rising rise_constraint | 0.17907, 1.263 | -25.000 | -24.500 | -24.938 | -0.038 and +0.562 | 1.90 ns | -25.062 | -0.163 and +0.438 |
| hold_rising rise_constraint | 0.27535, 0.27535 | -94.500 | -94.000 | -94.438 | -0.037 and +0.562 | 2.04 ns | -94.625 | -0.225 and +0.375 |
| hold_rising rise_constraint | 0.37163, 0.0186 | -134.000 | -133.500 | -133.688 | +0.212 and +0.812 | 1.91 ns | -134.000 | -0.100 and +0.500 |
| hold_rising rise_constraint | 0.37163, 0.050693 | -128.500 | -128.000 | -128.438 | -0.038 and +0.562 | 1.93 ns | -128.750 | -0.350 and +0.250 |
| hold_rising rise_constraint | 0.37163, 0.082787 | -125.500 | -125.000 | -125.438 | -0.038 and +0.562 | 1.96 ns | -125.750 | -0.350 and +0.250 |
| hold_rising rise_constraint | 0.37163, 0.11488 | -124.500 | -124.000 | -124.250 | +0.150 and +0.750 | 1.99 ns | -124.500 | -0.100 and +0.500 |
| hold_rising rise_constraint | 0.37163, 0.17907 | -121.000 | -120.500 | -120.875 | +0.025 and +0.625 | 2.04 ns | -121.063 | -0.163 and +0.437 |
| hold_rising rise_constraint | 0.51636, 0.0186 | -153.500 | -153.000 | -153.125 | +0.275 and +0.875 | 2.03 ns | -153.500 | -0.100 and +0.500 |
| hold_rising rise_constraint | 0.51636, 0.11488 | -147.000 | -146.500 | -146.813 | +0.087 and +0.687 | 2.11 ns | -147.188 | -0.288 and +0.312 |
| hold_rising rise_constraint | 0.51636, 0.17907 | -146.000 | -145.500 | -145.813 | +0.087 and +0.687 | 2.16 ns | -146.063 | -0.163 and +0.437 |
| hold_rising rise_constraint | 0.51636, 0.75093 | -119.000 | -118.500 | -118.938 | -0.038 and +0.562 | 2.56 ns | -119.250 | -0.350 and +0.250 |
| hold_rising rise_constraint | 0.75093, 0.0186 | -177.500 | -177.000 | -177.313 | +0.087 and +0.687 | 2.22 ns | -177.812 | -0.412 and +0.188 |
| hold_rising rise_constraint | 0.75093, 0.11488 | -173.500 | -173.000 | -173.438 | -0.038 and +0.562 | 2.30 ns | -174.000 | -0.600 and +0.000 |
| hold_rising rise_constraint | 0.75093, 0.17907 | -177.000 | -176.500 | -176.938 | -0.038 and +0.562 | 2.36 ns | -177.375 | -0.475 and +0.125 |
| hold_rising rise_constraint | 1.0019, 0.0186 | -197.500 | -197.000 | -197.250 | +0.150 and +0.750 | 2.43 ns | -197.812 | -0.412 and +0.188 |
| hold_rising rise_constraint | 1.0019, 0.050693 | -193.000 | -192.500 | -192.937 | -0.037 and +0.563 | 2.46 ns | -193.562 | -0.662 and -0.062 |
| hold_rising rise_constraint | 1.0019, 0.082787 | -192.000 | -191.500 | -191.750 | +0.150 and +0.750 | 2.48 ns | -192.438 | -0.538 and +0.062 |
| hold_rising rise_constraint | 1.0019, 0.11488 | -195.000 | -194.500 | -194.812 | +0.088 and +0.688 | 2.51 ns | -195.562 | -0.662 and -0.062 |
| hold_rising rise_constraint | 1.0019, 0.17907 | -202.000 | -201.500 | -201.688 | +0.212 and +0.812 | 2.56 ns | -202.375 | -0.475 and +0.125 |
| hold_rising rise_constraint | 1.0019, 2.5074 | -133.000 | -132.500 | -132.938 | -0.038 and +0.562 | 3.38 ns | -133.250 | -0.350 and +0.250 |
| hold_rising rise_constraint | 1.263, 0.0186 | -214.000 | -213.500 | -213.812 | +0.088 and +0.688 | 2.65 ns | -214.500 | -0.600 and +0.000 |
| hold_rising rise_constraint | 1.263, 0.082787 | -209.500 | -209.000 | -209.125 | +0.275 and +0.875 | 2.70 ns | -209.938 | -0.538 and +0.062 |
| hold_rising rise_constraint | 1.263, 0.11488 | -213.000 | -212.500 | -212.750 | +0.150 and +0.750 | 2.73 ns | -213.563 | -0.663 and -0.063 |
| hold_rising rise_constraint | 1.263, 0.17907 | -222.000 | -221.500 | -221.500 | +0.400 and +1.000 | 2.78 ns | -222.313 | -0.413 and +0.187 |
| hold_rising rise_constraint | 1.5037, 0.0186 | -227.000 | -226.500 | -226.500 | +0.400 and +1.000 | 2.85 ns | -227.250 | -0.350 and +0.250 |
| hold_rising rise_constraint | 1.5037, 0.082787 | -223.000 | -222.500 | -222.563 | +0.337 and +0.937 | 2.90 ns | -223.438 | -0.538 and +0.062 |
| hold_rising rise_constraint | 1.5037, 0.11488 | -227.000 | -226.500 | -226.625 | +0.275 and +0.875 | 2.93 ns | -227.500 | -0.600 and +0.000 |
| hold_rising rise_constraint | 1.5037, 0.17907 | -237.000 | -236.000 | -236.375 | +0.525 and +1.125 | 2.98 ns | -237.375 | -0.475 and +0.125 |
| hold_rising rise_constraint | 1.5037, 0.27535 | -246.000 | -245.500 | -245.938 | -0.038 and +0.562 | 3.06 ns | -246.688 | -0.788 and -0.188 |
| hold_rising rise_constraint | 1.5037, 0.33953 | -247.500 | -247.000 | -247.312 | +0.088 and +0.688 | 3.12 ns | -247.938 | -0.538 and +0.062 |
| hold_rising rise_constraint | 1.7546, 0.0186 | -238.000 | -237.500 | -237.750 | +0.150 and +0.750 | 3.06 ns | -238.563 | -0.663 and -0.063 |
| hold_rising rise_constraint | 1.7546, 0.082787 | -235.000 | -234.500 | -234.625 | +0.275 and +0.875 | 3.11 ns | -235.562 | -0.662 and -0.062 |
| hold_rising rise_constraint | 1.7546, 0.11488 | -239.500 | -239.000 | -239.062 | +0.338 and +0.938 | 3.14 ns | -240.062 | -0.662 and -0.062 |
| hold_rising rise_constraint | 1.7546, 0.17907 | -250.000 | -249.500 | -249.625 | +0.275 and +0.875 | 3.19 ns | -250.750 | -0.850 and -0.250 |
| hold_rising rise_constraint | 1.7546, 0.27535 | -262.000 | -261.500 | -261.750 | +0.150 and +0.750 | 3.27 ns | -262.688 | -0.788 and -0.188 |
| hold_rising rise_constraint | 1.7546, 0.33953 | -265.000 | -264.500 | -264.938 | -0.038 and +0.562 | 3.33 ns | -265.688 | -0.788 and -0.188 |
| hold_rising rise_constraint | 1.7546, 0.43581 | -265.500 | -265.000 | -265.250 | +0.150 and +0.750 | 3.41 ns | -265.875 | -0.475 and +0.125 |
| hold_rising rise_constraint | 1.7546, 0.75093 | -257.000 | -256.500 | -256.812 | +0.088 and +0.688 | 3.67 ns | -257.375 | -0.475 and +0.125 |
| hold_rising rise_constraint | 2.0055, 0.0186 | -248.000 | -247.000 | -247.437 | +0.463 and +1.063 | 3.27 ns | -248.312 | -0.412 and +0.188 |
| hold_rising rise_constraint | 2.0055, 0.050693 | -245.000 | -244.500 | -244.750 | +0.150 and +0.750 | 3.29 ns | -245.688 | -0.788 and -0.188 |
| hold_rising rise_constraint | 2.0055, 0.082787 | -245.500 | -245.000 | -245.063 | +0.337 and +0.937 | 3.32 ns | -246.063 | -0.663 and -0.063 |
| hold_rising rise_constraint | 2.0055, 0.11488 | -250.500 | -249.500 | -249.875 | +0.525 and +1.125 | 3.35 ns | -250.937 | -0.537 and +0.063 |
| hold_rising rise_constraint | 2.0055, 0.17907 | -261.500 | -261.000 | -261.187 | +0.213 and +0.813 | 3.40 ns | -262.313 | -0.913 and -0.313 |
| hold_rising rise_constraint | 2.0055, 0.27535 | -275.500 | -275.000 | -275.125 | +0.275 and +0.875 | 3.48 ns | -276.188 | -0.788 and -0.188 |
| hold_rising rise_constraint | 2.0055, 0.51636 | -281.500 | -281.000 | -281.313 | +0.087 and +0.687 | 3.68 ns | -282.000 | -0.600 and +0.000 |
| hold_rising rise_constraint | 2.0055, 0.75093 | -275.500 | -275.000 | -275.438 | -0.038 and +0.562 | 3.88 ns | -276.063 | -0.663 and -0.063 |
| hold_rising rise_constraint | 2.5074, 0.0186 | -263.500 | -263.000 | -263.125 | +0.275 and +0.875 | 3.69 ns | -264.125 | -0.725 and -0.125 |
| hold_rising rise_constraint | 2.5074, 0.050693 | -261.500 | -261.000 | -261.250 | +0.150 and +0.750 | 3.71 ns | -262.375 | -0.975 and -0.375 |
| hold_rising rise_constraint | 2.5074, 0.082787 | -262.500 | -262.000 | -262.250 | +0.150 and +0.750 | 3.74 ns | -263.375 | -0.975 and -0.375 |
| hold_rising rise_constraint | 2.5074, 0.11488 | -268.500 | -267.500 | -267.812 | +0.588 and +1.188 | 3.77 ns | -269.000 | -0.600 and +0.000 |
| hold_rising rise_constraint | 2.5074, 0.17907 | -281.000 | -280.000 | -280.375 | +0.525 and +1.125 | 3.82 ns | -281.750 | -0.850 and -0.250 |
| hold_rising rise_constraint | 2.5074, 0.27535 | -297.000 | -296.500 | -296.688 | +0.212 and +0.812 | 3.90 ns | -298.063 | -1.163 and -0.563 |
| hold_rising rise_constraint | 2.5074, 0.33953 | -304.500 | -304.000 | -304.313 | +0.087 and +0.687 | 3.95 ns | -305.500 | -1.100 and -0.500 |
| hold_rising rise_constraint | 2.5074, 0.43581 | -310.000 | -309.500 | -309.875 | +0.025 and +0.625 | 4.03 ns | -310.750 | -0.850 and -0.250 |
| setup_rising fall_constraint | 0.0186, 0.14697 | 67.000 | 67.500 | 67.062 | -0.037 and +0.562 | 1.68 ns | 67.062 | -0.037 and +0.562 |
| setup_rising fall_constraint | 0.0186, 0.37163 | 16.000 | 16.500 | 16.062 | -0.037 and +0.562 | 1.63 ns | 16.062 | -0.037 and +0.562 |
| setup_rising fall_constraint | 0.0186, 1.0019 | -63.500 | -63.000 | -63.375 | +0.025 and +0.625 | 1.67 ns | -63.375 | +0.025 and +0.625 |
| setup_rising fall_constraint | 1.0019, 1.7546 | 163.000 | 163.500 | 163.062 | -0.038 and +0.562 | 3.41 ns | 163.062 | -0.038 and +0.562 |
| setup_rising fall_constraint | 1.263, 0.0186 | 453.000 | 452.500 | 452.500 | -0.600 and +0.000 | 2.65 ns | 452.563 | -0.537 and +0.063 |
| setup_rising fall_constraint | 2.0055, 0.51636 | 437.500 | 438.000 | 437.562 | -0.038 and +0.562 | 3.68 ns | 437.562 | -0.038 and +0.562 |
| setup_rising fall_constraint | 2.5074, 0.14697 | 569.500 | 570.000 | 569.563 | -0.037 and +0.563 | 3.79 ns | 569.625 | +0.025 and +0.625 |
| setup_rising fall_constraint | 2.5074, 1.0019 | 444.000 | 444.500 | 444.063 | -0.037 and +0.563 | 4.50 ns | 444.063 | -0.037 and +0.563 |
| setup_rising rise_constraint | 0.0186, 0.050693 | 106.000 | 106.500 | 106.062 | -0.038 and +0.562 | 1.64 ns | 106.125 | +0.025 and +0.625 |
| setup_rising rise_constraint | 0.0186, 0.75093 | 31.500 | 32.000 | 31.562 | -0.038 and +0.562 | 1.64 ns | 31.562 | -0.038 and +0.562 |
| setup_rising rise_constraint | 0.0186, 1.7546 | -13.500 | -13.000 | -13.438 | -0.037 and +0.562 | 1.62 ns | -13.438 | -0.037 and +0.562 |
| setup_rising rise_constraint | 0.17907, 0.0186 | 182.000 | 181.500 | 181.438 | -0.662 and -0.062 | 1.74 ns | 181.500 | -0.600 and +0.000 |
| setup_rising rise_constraint | 1.0019, 1.0019 | 239.500 | 240.000 | 239.563 | -0.037 and +0.563 | 3.25 ns | 239.500 | -0.100 and +0.500 |
| setup_rising rise_constraint | 1.5037, 0.75093 | 321.500 | 322.000 | 321.563 | -0.037 and +0.563 | 3.46 ns | 321.500 | -0.100 and +0.500 |
| setup_rising rise_constraint | 1.5037, 1.7546 | 260.500 | 261.000 | 260.562 | -0.038 and +0.562 | 4.30 ns | 260.500 | -0.100 and +0.500 |
| setup_rising rise_constraint | 2.0055, 0.75093 | 374.000 | 374.500 | 374.063 | -0.037 and +0.563 | 3.88 ns | 374.000 | -0.100 and +0.500 |
| setup_rising rise_constraint | 2.5074, 0.082787 | 533.500 | 534.000 | 533.563 | -0.037 and +0.563 | 3.74 ns | 533.750 | +0.150 and +0.750 |
| setup_rising rise_constraint | 2.5074, 2.5074 | 322.000 | 321.500 | 321.500 | -0.600 and +0.000 | 5.76 ns | 321.500 | -0.600 and +0.000 |
