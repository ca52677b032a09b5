# Crossings of the supply and temperature ranges

The five corners in the configuration pair slow silicon with low supply and cold, and fast silicon with high supply and hot. The specification's ranges also allow the crossings in between, and each block's shortest testbench is run there once, outside CI, by `make crossings`. It runs cell_write, periph, core and startup at each crossing with no mismatch samples, one run a folder under `build/run/crossings/`, two runs at a time, and prints one table. It fails when a run cannot run, that is when a testbench's log is missing or lacks one of the figures below. A missed row is printed under the table and does not fail the target.

| Crossing | Corner of the configuration | Settings | Why it is run |
|---|---|---|---|
| ss_1v00_85c | ss_cold | 1.0 V, 85 C | slow silicon hot, where the match path is slowest |
| ff_1v32_m20c | ff_hot | 1.32 V, -20 C | the fastest point, for the far-bit race and hold |
| ff_1v00_85c | ff_hot | 1.0 V, 85 C | leakage against the weakest drive |
| tt_1v00_27c | tt | 1.0 V, 27 C | typical silicon at the low supply |
| tt_1v32_27c | tt | 1.32 V, 27 C | typical silicon at the high supply |

moucam has no kit resistor or capacitor, so the corners of the passives (res, cap) move nothing, and no crossing of passives against transistors is run. Each setting is given as its own `--at`, because `signoff sim` reads commas as a sweep of one setting and refuses `--at vdd=1.0,temp=85`.

## Results

`make crossings`, extracted core, nominal models, 2026-12-23, on the third drawing with the sizes of attempt 10 in the DMLSA sizing note (the design as committed with this note). Run folders `build/run/crossings/CROSSING_BENCH`, log `build/run/s9_crossings.log`.

| Crossing | margin_mv | sl_settle_ns | periph write and read errors | read_time_ns | search_time_ns | residual_ua | wrong_decisions | extra_edges | startup errors | startup match, mismatch (ns) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_1v00_85c | 265.7 | 0.819 | 0, 0 | 1.098 | 2.647 | 0.059 | 0 | 0 | 0 | 2.664, 2.366 |
| ff_1v32_m20c | 433.0 | 0.296 | 0, 0 | 0.340 | 0.832 | 0.045 | 0 | 0 | 0 | 0.836, 0.734 |
| ff_1v00_85c | 300.9 | 0.516 | 0, 0 | 0.604 | 1.607 | 0.112 | 0 | 0 | 0 | 1.597, 1.381 |
| tt_1v00_27c | 264.0 | 0.623 | 0, 0 | 0.832 | 1.911 | 0.049 | 0 | 0 | 0 | 1.924, 1.684 |
| tt_1v32_27c | 428.1 | 0.376 | 0, 0 | 0.429 | 1.090 | 0.042 | 0 | 0 | 0 | 1.089, 0.943 |

Every run ran and every block met its rows. The core's search time is within the 3.0 ns limit at every crossing and misses the 2.2 ns stretch at ss_1v00_85c (2.65 ns), the same point as the ss_cold row at 85 C. The core testbench made no wrong decision at ss, 1.0 V, 85 C on nominal models; the mismatch samples there belong to the mismatch row. The cell write margin is the nominal flip level, since no samples were run. The cell and periphery figures match the previous run, since those blocks did not change.

The startup testbench now passes at every crossing. The SP clear of the match-line reset is gated by SENB (see the note on the SEARCH pulse after a latched match), so in the overlap that starts from a latched match SP is held until SENB has risen and SEARCH stays low. No crossing needed a mend or a row of its own.

The previous run (schematic, 2026-12-23, before the SP clear moved to SENB) counted one startup error at every crossing, the SEARCH pulse after a latched match, with peaks of 476 to 714 mV, and searched in 0.91 to 2.49 ns.
