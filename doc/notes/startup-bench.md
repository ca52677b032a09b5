# Start-up with the sense latch set wrong

The startup testbench brings one word up from a 0 V supply with its DMLSA latch in the wrong state, holds SEARCH_EN high through a long match-line reset, and then checks that one normal reset and the first searches decide right. It covers the overlap of SEARCH_EN with MLRST from the design review and the specification's start-up row.

## What the testbench contains

The word (moucam_word, on its own supply VWORD) has its 16 SL drivers, 16 write drivers and 16 read senses, and drives input 8 of the synthesised encoder, which has the most gate load of the 16 inputs, through 12.8 fF of MM wire. The other fifteen encoder inputs are held high, as words that mismatch. Every supply ramps from 0 V to VDD in 1 us, and every control comes through a bench buffer on the ramping supply. The encoder netlist is read from `build/moucam_encoder.sp`, so you must run `make -f rtl/encoder.mk encoder` before the first run.

| Cycle | What happens |
|---|---|
| ramp | supplies rise from 0 V in 1 us; a bench NMOS holds KP low until cycle 2; MLRST, SEARCH_EN and WL low, PRE_N asserted |
| 0 | write A5C3, the complement of the data, with MLRST held low |
| 1 | write 5A3C, with MLRST held low |
| 2 | SEARCH_EN rises at 3.0 ns with no reset before it (key DA3C) |
| 3 and 4 | MLRST is high from 0.8 ns in cycle 3 to 2.5 ns in cycle 4 (11.7 ns) while SEARCH_EN stays high; when MLRST falls, SEN rises and a search of DA3C starts at once |
| 5 | normal cycle: SEARCH_EN falls at 0.5 ns, one reset from 0.8 to 2.5 ns, search of 5A3C (match) at 3.0 ns |
| 6 | normal cycle, search of DA3C (mismatch at bit 15, the farthest from the DMLSA) |
| 7 | normal reset; the encoder has captured both results |

The write cycles keep MLRST low so that the overlap is the first reset the latch ever sees. The first judged search is a match, so MM must fall from the 1 that the wrong state set, and the second is a mismatch, so MM must rise again.

### Wrong start state

At a 0 V supply every node is at 0 V, so an `.ic` cannot set MISMATCH, SP or the MM latch high. A long, narrow bench NMOS (0.15/1 um) on KP therefore holds KP low from the start of the ramp. The DMLSA latch only closes while SEN is high, because the foot of its KP pull-down is gated by SEN, and while SEN is low the pair and the d restore device pull KP up. The bench device therefore stays on through the two writes and is turned off 1 ns after SEARCH_EN first rises (cycle 2, with no reset before it), when the latch holds MISMATCH by itself. MISMATCH sets the MM latch during the ramp. The testbench measures MISMATCH, KP, SP and MM 0.5 ns into cycle 3, just before the overlapping reset, and counts an error if MISMATCH or MM is not above 90% of VDD or KP is not below 10%, since the test is void without that state.

SP cannot be high at the same time, because SP is a NOR of MISMATCH and node D. The other wrong state, a latched match (SP high, MISMATCH low), is not covered by this testbench.

### Ramp rate

A supply switch or regulator takes microseconds or longer to come up. The latch state that the ramp leaves is forced and measured, so a slower ramp would add CPU time and change nothing that is judged. With an earlier version of the testbench, which released KP before the first cycle, a 100 ns ramp run from a copy of the deck at tt and ff_hot gave the same state after the ramp, no errors, search times within 7 ps and an overlap peak within 0.1 uA of the 1 us runs. The 100 ns ramp was not rerun on the present testbench.

## Checks

The figure `errors` counts each of the following that fails. A failed measurement leaves a value that fails its check.

- MISMATCH and MM are high and KP is low just before the overlapping reset.
- Each cell holds the complement after cycle 0 and the data after cycle 1 (Q of all 16 cells).
- MLRST is high for at least 10 ns, and SEARCH_EN stays above 90% of VDD all that time.
- During the overlap, SEN stays below 10% of VDD from 0.5 ns after the MLRST edge, and SEARCH stays below 10% of VDD from the MLRST edge itself. SEARCH gates the ML charge device MN1, so this is the check that no crowbar forms through MN1 and the ML reset device.
- The average word current from 2 ns after the MLRST edge to its release is at most 2 uA, the specification's residual limit for a word.
- At the end of the overlap, KP is above 90% of VDD and MISMATCH, SP, ML and SML are below 10%.
- At each judged SEARCH_EN edge, MISMATCH is low. SP at that edge is printed.
- The match ends with MM and MISMATCH low and SP high, and the mismatch with MM and MISMATCH high and SP low, each with an MM edge after SEARCH_EN.
- The encoder shows no hit after cycle 4, a hit at address 8 after cycle 5, and no hit after cycle 6.

The figure `overlap_peak_ua` is the peak word current in the overlap, drawn just after MLRST rises. On the DMLSA without the latch foot it came from the reset pull-up on KP overriding MN3 for about 0.3 ns. With the foot that fight is gone, and the source of the remaining peak was not probed. SEN has fallen before MISMATCH falls, so SEARCH stays low and no current flows through ML.

## Results

Bench startup, schematic, nominal models, run 2026-12-22 with `--samples 0`, one corner a run, on the DMLSA with its latch foot gated by SEN (see the note on the KP reset crowbar). The match and mismatch times run from SEARCH_EN to the MM crossing at the encoder input.

| Corner | errors | overlap_sen_mv | overlap_search_mv | overlap_peak_ua | overlap_word_ua | sp_at_search_en_mv | match_time_ns | mismatch_time_ns |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 1.1 | 38.6 | 97.0 | 0.045 | 0 | 1.298 | 1.165 |
| ss_cold | 0 | 1.1 | 30.3 | 38.2 | 0.025 | 0 | 2.112 | 1.974 |
| ff_hot | 0 | 1.0 | 56.3 | 139.5 | 0.114 | 0 | 1.354 | 1.076 |
| sf_cold | 0 | 1.4 | 33.6 | 61.3 | 0.031 | 0 | 2.235 | 2.028 |
| fs_cold | 0 | 1.0 | 27.4 | 45.0 | 0.028 | 0 | 1.476 | 1.343 |

Earlier runs on the DMLSA without the latch foot (first resized DMLSA, and the third sizing attempt) also gave 0 errors at all five corners, in 77 to 107 s of CPU time a run.

The unplanned search that starts when MLRST falls under a high SEARCH_EN decided the mismatch correctly at tt (MISMATCH high about 1.1 ns after the MLRST edge). It is not judged.

To show that the testbench catches the fault it was written for, it was rerun at tt (2026-12-22) on a copy of the netlist in which the reset's SEN gate ignores MLRST, so SEN follows SEARCH_EN. It reported 3 errors: SEN and SEARCH stayed at VDD through the overlap, the word drew 113.8 uA through MN1 and the ML reset device, and ML stood at 0.24 V when the reset released. That copy is not part of the project.

## Simulation settings

The first run of the earlier version of the testbench on the footed latch stopped at ff_hot with 'timestep too small' near node pre_n, 1.064 us into the run (startup, ff_hot, schematic, 2026-12-22). At the other four corners that run failed its state check instead. After the bench device was kept on until SEN first rises, the run at ff_hot completed with 0 errors. The cause of the step failure was not found, so a future change to the word may bring it back.


The transient step is capped at 1 ns. With the cap at 50 ps the ramp alone took 373 s of CPU time at tt. With the cap at 0.1 ns the figures at tt agreed with the 1 ns run within 10 ps and 0.3 uA.

The first run named cell nodes as `xw.xb$bit.q` inside a loop, which ngspice reads as a variable called `bit.q`, and every write check failed on a missing vector. The deck now writes `xw.xb{$bit}.q`.

## Limits of this testbench

- Mismatch samples were not run, and the testbench has no mismatch row.
- The testbench probes KP, MISMATCH, SP, SEN, SEARCH (inside the DMLSA), ML, SML and the Q node of every cell by their schematic names. Once the core is drawn, each of these must be labelled in the layout, or the run fails on a missing vector. SEARCH, a net inside the DMLSA, would need a label in the core's top cell.
- The encoder's other fifteen inputs are static, so the encoder sees no other word's MM edges.
