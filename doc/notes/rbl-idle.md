# Read bitline in a search-only table

A connection filter is written once and then only searched, often for long stretches. In the revised cycle PRE_N stays asserted in every search and idle cycle, so the read precharge device holds each RBL at VDD. The rbl_idle testbench checks that RBL stays there, and what the read sense draws, over a long search-only run at the leakage corner.

## What the testbench contains

One column of 16 moucam cells shares BL, BLB, SL, SLB and RBL with one write driver, one SL driver and one read sense (moucam_rdsense, on its own supply VSENSE). The column wire is 12.8 fF on each line. Every cell starts at 0 (set by `.ic` and measured at the first time point) and is written with a 1 in its own 10 ns write cycle, so every write flips its cell. A stored 1 turns on the lower device of each read stack, which is the most leakage that the column can put on RBL. After the 16 writes, PRE_N stays low for 3 us while the search key toggles every cycle. The match lines of the column are held in reset by bench devices.

The 3 us comes from the leakage figures at ff_hot. The 16 read stacks leak about 16 × 0.3 um × 1.9 nA/um, or 9 nA, off RBL, and the off precharge device about 0.3 um × 5.4 nA/um, or 1.6 nA, onto it. An RBL of about 18 fF held by neither device would fall about 0.4 V a microsecond and cross the sense threshold within 2 us.

| Figure | Meaning |
|---|---|
| errors | cells that did not start at 0 or were not written to 1 |
| rbl_idle_min_v | lowest RBL level from 162 ns to the end of the run |
| rbl_idle_end_v | RBL at the end of the run |
| sense_idle_ua | average current of the read sense supply over the last 200 ns |

## Results

Bench rbl_idle, schematic, nominal models, run 2026-12-22 with `--samples 0`.

| Corner | errors | rbl_idle_min_v | rbl_idle_end_v | sense_idle_ua | CPU (s) |
|---|---|---|---|---|---|
| ff_hot | 0 | 1.31997 | 1.31997 | 0.0148 | 96 |
| tt | 0 | 1.2 | 1.2 | 0.00018 | 114 |

RBL stays within 0.1 mV of VDD, and the read sense draws 15 nA at ff_hot, most of it the column leakage that the precharge device replaces.

## The released and floating cases

Two variants were run at ff_hot from copies of the run's deck (2026-12-22). Neither is a mode of the committed testbench.

With PRE_N released after the last write, as in the cycle before the design review, the keeper of the read sense (0.15/1 um) holds RBL at 1.3194 V for the whole 3 us, and the sense draws 0.0148 uA. At ff_hot on nominal models the keeper alone therefore wins against the leakage of this column.

With PRE_N released and the keeper also removed from a copy of the netlist, RBL really floats. Times here are from the start of the run, whose writes end at 0.16 us. RBL falls at 0.43 V a microsecond at first, Q turns high (a false read of 1) at 2.0 us with RBL at 0.69 V, and RBL ends at 0.44 V after 3 us. The read sense draws 1.7 uA at 1 us, 10 uA at 1.5 us, 59 uA at its peak as Q switches, and 4.3 uA at the end. This is the failure that asserting PRE_N in every search and idle cycle avoids, and it confirms that 3 us is long enough to show it.

## Limits of this testbench

The testbench was run at ff_hot and tt only, on nominal models. The keeper's margin against the column leakage was not checked over mismatch samples. The match lines are held by bench devices, not by a DMLSA and its reset.
