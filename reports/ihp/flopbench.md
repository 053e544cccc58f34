# Flop bench of sg13g2_dfrbp_1

Kit ihp-sg13g2, corner typ_1p20V_25C. The clock slew is 18.6 ps, the data slew 18.6 ps and the load 1 fF.

Made by `ocflop --build build/bench27-ihp bench --kit ihp-sg13g2 --jobs 2` at commit 6e9a3b6 on 2026-12-22.

All times are in ps. Setup is given as tDC (D before CLK) and hold as th (D changing after CLK). The paper setup is where tDQ = tDC + tcQ is least, as in the flip-flop timing paper, section 2, and tpcq is tcQ there. The paper hold is the least th at which tcQ is still at most that tpcq. The pushout criterion is tcQ = 1.10 × tccq of the same case (the pulsed flip-flop paper, section 2-2), and the pushout values are the ones written to Liberty. The tpcq and tccq columns are taken from the setup case of each row.

| D | Q | cases | tpcq | tccq | setup (paper) | setup (pushout) | hold (paper) | hold (pushout) | energy | PDP | EDP |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | falls | DF-QF, DR-QF | 171.6 | 160.3 | 123.1 | 119.3 | -32.5 | -42.4 | not built | not built | not built |
| 1 | rises | DR-QR, DF-QR | 202.0 | 181.1 | 117.4 | 120.4 | -23.5 | -21.1 | not built | not built | not built |

## Sweeps

![tcQ and tDQ of the four cases](flopbench.png)

In the hold panels tDQ = tcQ - th, because D changes after CLK. The pushout points of the sweeps compare with the bisection at the same slews as follows.

| case | sweep (ps) | bisection (ps) | difference (ps) |
|---|---|---|---|
| DR-QR | 120.4 | 120.5 | -0.1 |
| DF-QF | 119.3 | 119.5 | -0.2 |
| DR-QF | -42.4 | -42.0 | -0.4 |
| DF-QR | -21.1 | -21.0 | -0.1 |
