# Encoder testbench and flow

The priority encoder (`rtl/moucam_encoder.sv`) is checked in two ways. A self-checking testbench runs it in Icarus against answers from the Python model, and the kit's stock OpenROAD flow places, routes and times its gate netlist. Both are command benches in `signoff/moucam.toml` (logic_bench and logic_flow), and `make logic` runs them and prints their figures.

## Testbench

`tests/logic_bench.sv` reads `tests/cases/encoder_vectors.txt`, which `python3 scripts/write_encoder_vectors.py` (or `make logic-vectors`) writes from `moucam.encoder.priority`. The file holds every single hit, no hit, every pair of hits, all sixteen hits and 256 random patterns from a fixed seed, one line each with MM, HIT, MULTI_HIT and ADDR. A unit test fails when the committed file differs from a fresh generation, so you must rerun the generator after changing the model.

Each vector is driven at 6.0 ns after an edge with EN high, captured at the next edge and checked in the cycle that follows. The next cycle has EN low and MM inverted, and the outputs must hold. The reset test asserts RST_N from power-up with random MM and EN (xorshift, fixed seed), then pulses it 64 times between random searches at random points of the cycle. Every output bit that is X or Z during or after a reset is counted, and an output that is known but not cleared counts as a failure.

`scripts/logic_bench.py` compiles the testbench twice, once on the RTL and once on the synthesised netlist (`build/moucam_encoder_gates.v`, from `make encoder`) with the kit's cell models and `-gno-specify`. It adds up the two runs and exits non-zero when iverilog or vvp is missing or fails, when a file is missing, or when a figure line is absent or nothing was checked.

| Figure | Meaning | Value, both netlists (build/run/logic_bench) |
|---|---|---|
| failures | wrong ADDR, HIT or MULTI_HIT after a capture, after an EN-low cycle, or after reset | 0 |
| unknown_outputs | output bits X or Z during or after reset | 0 |
| checks | capture and hold checks, each netlist | 984 (788 of vectors, 196 at reset) |

This testbench replaces the earlier random regression bench. `tests/test_encoder_logic.py` runs it in `make unit`, and also shows that it fails a copy with the planted fault applied, a copy whose address gate ignores EN, and a copy whose HIT register has no reset.

The planted fault, `tests/faults/encoder_priority_reversed.patch`, lets word 6 win over word 5 when both match. In a scratch copy (build/run/logic_fault_copy) the testbench gave 0 failures before the patch and 16 after it (8 on each netlist). Its `[[fault]]` entry rebuilds the gate netlist with `make encoder`.

## Flow

`flow/encoder/run.sh` runs the stock flow in `$FLOW_HOME` to `finish` with `flow/encoder/config.mk`, into `build/flow/encoder` (or `$SIGNOFF_DIR/flow` under signoff). Nothing is written under `$FLOW_HOME`. The flow's synthesis is skipped (SYNTH_NETLIST_FILES), so the routed encoder is the same gate netlist that the macro and the testbench simulate, with its `sg13g2_lgcp_1` clock gate. Note that the platform lists that cell as don't-use, which only keeps the flow from inserting it.

After routing, the script opens `6_final.odb` with the flow's `6_final.spef` in OpenROAD once for each corner, with only that corner's Liberty loaded, reads the committed SDC, propagates the clock and applies a 5% derate (`set_timing_derate -early 0.95` and `-late 1.05`). `scripts/flow_report.py` reads the route metrics, the DRC report and the two timing reports, and fails on a missing or unreadable report, on a slack that is not a finite number, and on any check_setup warning such as an unconstrained endpoint.

| Setting | Value | Reason |
|---|---|---|
| CORNERS | slow fast | the flow repairs both Liberty corners (slow_1p08V_125C, fast_1p32V_m40C) |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.1 ns | margin over the flow's own estimate |
| DIE_AREA, CORE_AREA | 110 um square, 75 um core | the platform's grid needs a core about 60 um wide |
| CTS_CLUSTER_SIZE | 8 | Liberty's fanout limit of 8 holds on the clock tree too |
| CTS_BUF_DISTANCE | 100 um | the tree's root needs it on this platform |
| MAKE_TRACKS | 0.48 um in x, 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 | leaves room for the detailed router |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | decap fillers placed before detailed routing leave DRC errors |
| USE_FILL | 0 | metal fill adds run time and moves no figure here |
| NUM_CORES | 2 | |

The SDC (`flow/encoder/constraint.sdc`) uses these numbers.

| Constraint | Value | Reason |
|---|---|---|
| CLK period | 10.0 ns | one operation a cycle |
| MM input delay | 6.0 ns max, 3.0 ns min | every MM line is final 6.0 ns after the edge, and none moves before SEARCH_EN rises at 3.0 ns |
| EN, RST_N input delay | 2.0 ns max, 0 min | controls launched by registers on CLK outside the macro |
| output delay | 2.0 ns max, 0 min | the receiving register's setup and its wire |
| derate | 0.95 early, 1.05 late | the specification's 5% |

## Results

These figures come from `signoff sim signoff/moucam.toml logic_flow --corner tt --samples 0 -j 2 --out build/run/logic_flow`. `make logic` (build/flow/encoder) gave the same numbers.

| Figure | Value |
|---|---|
| route_violations (DRC and antenna) | 0 |
| setup_slack_slow_ns | 2.2775 |
| hold_slack_slow_ns | 0.2639 |
| setup_slack_fast_ns | 3.288 |
| hold_slack_fast_ns | 0.1037 |
| cells besides fill | 114 (76 from synthesis, 11 clock buffers, 27 repair buffers) |
| cell area | 1315 um2 |
| run time | 46 s wall, 56 s CPU, on 2 cores |

The worst setup path runs from MM into the clock gate's enable (GATE of `sg13g2_lgcp_1`), which must settle before CLK rises because the address is compared with ADDR to gate its registers. At the slow corner it arrives 7.79 ns after the edge. The worst hold paths run from EN and RST_N, with no input delay, into the flag registers, and the flow inserted delay cells on both inputs to meet them. The testbench itself runs in under a second.

The flow's `make lvs` fails as installed and was not run, so the routed encoder has no LVS. The fault entry was checked by hand in a scratch copy. `signoff run --only faults` was not run.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| PDN-0185 at floorplan, "insufficient width (52.92 um) to add straps on layer TopMetal2" | CORE_UTILIZATION of 30% gave a 53 um core, too narrow for the platform's TopMetal ring and straps | a fixed 75 um core (CORE_AREA) |
| the testbench read `fffd_1_0_q` as a vector, and a line of `zzz` as one of unknowns | `$sscanf` with `%h` stops at the first bad character and takes z as a digit | the reader now requires nothing after the word and no unknown bit, and stops with an error otherwise |
| under Debian's Icarus 12 (`/usr/bin/iverilog`) the testbench did not compile | Icarus 12 has no `continue` and reads a line with `$fgets` only into a vector | the reader has no `continue` and copies each line from a vector into a string |
| under Icarus 12 every output of the gate netlist stays X, even in reset (failures 788, unknown_outputs 1176, build/run/logic_icarus12), while the RTL passes | the kit's models clock each register from the delayed copies of CLK, D and RESET_B that `$setuphold` and `$recrem` make, and Icarus 12 leaves those undriven (z) under `-gno-specify`, as a one-register test showed | open, so the testbench must be run with Icarus 13 (`/usr/local/bin/iverilog`, from `/opt/sim`), which drives them |
