# Sign flop bench run time

The sign_flop bench used to run three transients at each corner. The trim sweep timed the fb delay at every trim code and then took a coarse threshold at trim 128, the fine run swept fb about the thresholds at trims 0, 128 and 255, and the check run counted wrong decisions at trim 128. The trim sweep took about seven eighths of the bench's time. Its time goes into the edges. In the run of commit 80d510b at typical, fewer than a quarter of its 234714 time points were steps of the full 50 ps, and the rest resolved the edges of fb, ref and the trim bits at reltol 1e-5.

## Trim sweep

Every code from 0 to 255 still has a cycle of its own, with the trim set 1.5 ns after the slot of the previous ref edge and the fb edge timed from the pin to fbd, so trim_step_max_ps (the largest step between adjacent codes, held to 2 ps at every corner) and trim_reversals keep their definition. Four things were changed.

- ref is held low while the delays are timed. Its edges came 2 ns after fb and took about a third of the time points, and a scratch run without them at typical moved no delay by more than 0.04 ps and no step by more than 0.05 ps against the sweep of 80d510b.
- The sweep takes a maximum step of 200 ps between edges instead of 50 ps, since its reltol of 1e-5 already resolves the edges. A scratch run at typical moved no delay by more than 0.07 ps and no step by more than 0.05 ps against the sweep of 80d510b, and took about a tenth less time than one at 50 ps.
- The coarse threshold at trim 128 is taken in a run of its own at reltol 1e-4, as the fine and check runs are, instead of at the end of the sweep at reltol 1e-5. It only places the fine sweep about the centre threshold.
- The coarse sweep spans ±40 ps in 4 ps steps instead of ±60 ps. The offset row allows ±20 ps, and a threshold outside the sweep stops the bench.

The steps of about 1.2 ps spread over about ±0.03 ps about their median in either sweep, so the largest step is set by that wander and moves by a few hundredths of a picosecond whenever the run changes at all. The fine sweeps start from thresholds predicted from the delays and the coarse threshold, so the figures that they give move with the prediction by a fraction of their grid of 0.5 or 1 ps. The check run is placed about the centre threshold, so power_mw moves with it in the fifth digit.

## Results

Schematic, `signoff sim signoff/gincolt.toml sign_flop` at each corner, no mismatch. Before is the CI run of commit 80d510b (its command.log at each corner), and after is the run of commit 5828dd8 on this branch. The runs of 80d510b repeated on this machine gave the same figures.

| Figure | tt_1v80_27c before | tt_1v80_27c after | ss_1v71_85c before | ss_1v71_85c after | ff_1v89_m40c before | ff_1v89_m40c after |
|---|---|---|---|---|---|---|
| errors | 0 | 0 | 0 | 0 | 0 | 0 |
| errors_2ps | 2 | 2 | 2 | 2 | 2 | 2 |
| offset_ps | -1.73969 | -1.73969 | 6.7983 | 6.83289 | -5.28593 | -5.29314 |
| reach_low_ps | 156.058 | 156.034 | 162.19 | 162.165 | 141.194 | 141.175 |
| reach_high_ps | 153.158 | 153.145 | 177.698 | 176.632 | 130.161 | 130.095 |
| trim_step_max_ps | 1.23694 | 1.23557 | 1.38485 | 1.37705 | 1.09777 | 1.09891 |
| trim_reversals | 0 | 0 | 0 | 0 | 0 | 0 |
| trim_lsb_ps | 1.2049 | 1.20464 | 1.31725 | 1.31705 | 1.06415 | 1.06399 |
| power_mw | 0.0864092 | 0.0864154 | 0.076442 | 0.0764481 | 0.0971246 | 0.0971449 |

The stated tolerance is 0.05 ps on trim_step_max_ps, 0.005 ps on trim_lsb_ps, half a grid step (0.25 ps) on offset_ps, one grid step (1 ps) on reach_low_ps and reach_high_ps, and 0.1% on power_mw. errors, errors_2ps and trim_reversals must be equal. reach_high_ps at ss moved by 1.07 ps. There the flop called fb early at 177.18 ps and late at 178.22 ps in the run of 80d510b, and early at 176.03 ps and late at 177.23 ps in the new run, so both place the threshold near 177.2 ps, and the midpoint of the grid step moved by one step. Every other figure in picoseconds moved by less than 0.07 ps.

## Run time

User and system CPU time of `signoff sim` for one corner, with the run of 80d510b and the run of 5828dd8 started together on the same machine, so that both saw the same load from other work.

| Corner | 80d510b (s) | 5828dd8 (s) | ratio |
|---|---|---|---|
| tt_1v80_27c | 184 | 102 | 55% |
| ss_1v71_85c | 182 | 98 | 54% |
| ff_1v89_m40c | 212 | 120 | 57% |

The bench takes 54 to 57% of its former time. The sweep is still about three quarters of it.
