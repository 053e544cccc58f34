# Flop bench of sky130_fd_sc_hd__dfrtp_4

Kit sky130, corner tt_025C_1v80. The clock slew is 10 ps, the data slew 10 ps and the load 0.5 fF.

Made by `ocflop --build build/bench27-sky130 bench --kit sky130 --jobs 2` at commit 6e9a3b6 on 2026-12-22.

All times are in ps. Setup is given as tDC (D before CLK) and hold as th (D changing after CLK). The paper setup is where tDQ = tDC + tcQ is least, as in the flip-flop timing paper, section 2, and tpcq is tcQ there. The paper hold is the least th at which tcQ is still at most that tpcq. The pushout criterion is tcQ = 1.10 × tccq of the same case (the pulsed flip-flop paper, section 2-2), and the pushout values are the ones written to Liberty. The tpcq and tccq columns are taken from the setup case of each row.

| D | Q | cases | tpcq | tccq | setup (paper) | setup (pushout) | hold (paper) | hold (pushout) | energy | PDP | EDP |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | falls | DF-QF, DR-QF | 482.7 | 463.5 | 122.9 | 109.1 | -35.5 | -38.1 | not built | not built | not built |
| 1 | rises | DR-QR, DF-QR | 396.9 | 370.7 | 80.8 | 72.1 | -22.9 | -29.7 | not built | not built | not built |

## Sweeps

![tcQ and tDQ of the four cases](flopbench.png)

In the hold panels tDQ = tcQ - th, because D changes after CLK. The pushout points of the sweeps compare with the bisection at the same slews as follows.

| case | sweep (ps) | bisection (ps) | difference (ps) |
|---|---|---|---|
| DR-QR | 72.1 | 72.5 | -0.4 |
| DF-QF | 109.1 | 109.0 | 0.1 |
| DR-QF | -38.1 | -38.0 | -0.1 |
| DF-QR | -29.7 | -29.5 | -0.2 |
