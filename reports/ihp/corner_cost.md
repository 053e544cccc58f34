Made by `ocflop bench-search --kit ihp-sg13g2 --against f342348 --jobs 4 --folder build/bs18-ihp --report reports/ihp/corner_cost.md` at commit a6c5f8a on 2026-12-21.

| tree | constraint points | search decks | search transients | transients a point | CPU s a point | bench sweep transients | whole run CPU s |
|---|---|---|---|---|---|---|---|
| f342348 | 0 | 0 | 0 | none | none | 0 | 227 |
| a6c5f8a | 553 | 52 | 4844 | 8.76 | 7.53 | 174 | 4626 |

The data committed at f342348 holds no constraint table of sg13g2_dfrbp_1, so no entry is compared.
