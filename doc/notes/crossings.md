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

`make crossings`, schematic, nominal models, 2026-12-23, on the design after the periphery energy cut and with the startup testbench starting from both wrong states. Run folders `build/run/crossings/CROSSING_BENCH`.

| Crossing | margin_mv | sl_settle_ns | periph write and read errors | read_time_ns | search_time_ns | residual_ua | wrong_decisions | extra_edges | startup errors | startup match, mismatch (ns) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_1v00_85c | 265.7 | 0.819 | 0, 0 | 1.098 | 2.490 | 0.203 | 0 | 0 | 1 | 2.577, 2.253 |
| ff_1v32_m20c | 433.0 | 0.296 | 0, 0 | 0.340 | 0.908 | 0.505 | 0 | 0 | 1 | 0.921, 0.795 |
| ff_1v00_85c | 300.9 | 0.516 | 0, 0 | 0.604 | 1.918 | 0.309 | 0 | 0 | 1 | 1.934, 1.562 |
| tt_1v00_27c | 264.0 | 0.623 | 0, 0 | 0.832 | 1.813 | 0.204 | 0 | 0 | 1 | 1.863, 1.636 |
| tt_1v32_27c | 428.1 | 0.376 | 0, 0 | 0.429 | 1.123 | 0.384 | 0 | 0 | 1 | 1.146, 0.990 |

Every run ran. The cell write margin here is the nominal flip level, since no samples were run. The core's search time is within the 3.0 ns limit at every crossing and meets the 2.2 ns stretch everywhere but ss_1v00_85c (2.49 ns). The core testbench made no wrong decision at ss, 1.0 V, 85 C on nominal models. Its mismatch samples there were not run.

The one startup error at every crossing is the SEARCH pulse in the reset that starts from a latched match (peaks of 476 to 714 mV), the same error as at the five corners. Its cause and a tried fix are in the note on the SEARCH pulse after a latched match. The latched-mismatch phase passed everywhere. The SL driver settles within its 1.0 ns budget at every crossing (0.82 ns at worst, ss_1v00_85c), and the periphery wrote and read without error, so no periphery block needed a mend or a row of its own.

The search time and the startup rows will be rerun here once the sense amplifier and its reset are final.
