Made by `ocflop bench-search --kit sky130 --against 67e60c8 --refine --jobs 4 --folder build/bs18-refine --report reports/sky130/refine_cost.md` at commit a6c5f8a on 2026-12-21.

| tree | constraint points | search decks | search transients | transients a point | CPU s a point | bench sweep transients | whole run CPU s |
|---|---|---|---|---|---|---|---|
| 67e60c8 | 1128 | 118 | 8690 | 7.70 | 3.09 | 174 | 3596 |
| a6c5f8a | 1684 | 125 | 11921 | 7.08 | 2.90 | 174 | 4992 |
