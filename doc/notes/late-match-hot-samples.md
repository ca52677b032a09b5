# Late match decisions in the hot mismatch samples

The mismatch row was run in full on the schematic (core bench, ss, 1.0 V, 50 samples at -20 C and 50 at 85 C, 2026-12-22, run folder build/run/me_core_mc). The 50 samples at -20 C made no wrong decision, with search times of 1.95 to 2.50 ns. At 85 C, 4 of the 50 samples (6, 22, 23 and 41) counted 2 wrong decisions each, so the row is missed.

| Sample (85 C) | Worst search time (ns) | Match decision, SP (ns after SEARCH_EN) | V_D (mV) |
|---|---|---|---|
| 6 | 3.12 | 2.65 | 465 |
| 41 | 3.08 | 2.63 | 471 |
| 22 | 2.86 | 2.40 | 468 |
| 23 | 2.82 | 2.35 | 463 |

Each of these words decides both matches right, but late. SP rises 2.35 to 2.65 ns after SEARCH_EN, and MM falls through half VDD at the encoder input after the 6.0 ns point of the cycle, where the bench takes every decision as final. The bench inverter puts the SEARCH_EN crossing nearly 0.2 ns after 3.0 ns, so a search time above about 2.8 ns already misses that point. Every single-bit mismatch in these samples decided in time (MISMATCH at 1.97 to 2.16 ns).

## Rerun on the footed latch

The 50 samples at 85 C were rerun after the DMLSA latch got its SEN-gated foot (core bench, ss, 1.0 V, 85 C, schematic, 2026-12-22, run folder build/run/me_core_mc85). Three samples still count 2 late decisions each, and the search time over the 50 samples runs from 2.23 to 3.16 ns.

| Sample (85 C) | Worst search time (ns) | Match decision, SP (ns after SEARCH_EN) | V_D (mV) |
|---|---|---|---|
| 41 | 3.16 | 2.70 | 472 |
| 6 | 3.06 | 2.64 | 465 |
| 23 | 2.89 | 2.42 | 465 |

The whole sign-off run of 2026-12-22 on a clean clone (signoff run, core bench, 50 samples at each end, footed latch) gave the same three late samples at 85 C and no wrong decision in the 50 samples at -20 C, whose search times ran from 1.91 to 2.54 ns.

## Cause

This is the open third sizing condition of the DMLSA. The match side trips on ML's slow final approach to its ceiling (V_D of 463 to 471 mV in these samples), so a small shift of the ML ceiling or of the D-side trip moves the match decision by hundreds of picoseconds. At 85 C the slow corner's NMOS charge path and match switch are weaker still, and the slowest samples are those whose ML approaches its trip level most slowly, not simply those with the highest V_D.

## Fix

The mismatch side was made faster first, so that the match side could trip lower. The KP keeper, whose long channel hung on KP, was removed and the MISMATCH inverter's PMOS doubled. The match side then got about four times its current, with MP2 twice as wide, so that d falls soon after ML passes the trip instead of on the slow final approach of ML. The pair's halves got separate tail switches so that KP holds after a match without a keeper. The sizes and their reasons are in the DMLSA sizing note, and the wider match switch was tried there and not kept.

The full mismatch row was rerun on the resized DMLSA (core bench, ss, 1.0 V, 50 samples at each end, schematic, 2026-12-23, run folders build/run/dmlsa_a3_mc_cold and build/run/dmlsa_a3_mc_hot). No sample made a wrong decision at either end. At 85 C the search time ran from 1.77 to 2.19 ns, V_D from 438 to 472 mV, and the latest MM crossing came about 0.7 ns before the 6.0 ns point of the cycle.
