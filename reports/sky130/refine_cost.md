Made by `ocflop bench-search --kit sky130 --against 02356bb --refine --jobs 4 --folder build/bs-refine2 --report build/bs-refine2.md` at commit 67e60c8 on 2026-12-21.

| tree | constraint points | search decks | search transients | transients a point | CPU s a point | bench sweep transients | whole run CPU s |
|---|---|---|---|---|---|---|---|
| 02356bb | 593 | 72 | 4545 | 7.66 | 4.31 | 174 | 2714 |
| 67e60c8 | 1128 | 118 | 8690 | 7.70 | 3.94 | 174 | 4602 |
