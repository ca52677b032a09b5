# Start-up with the sense latch set wrong

The startup testbench brings one word up from a 0 V supply and sets its DMLSA latch in each of its two wrong states in turn: a latched mismatch (MISMATCH and MM high) and a latched match (SP high, MISMATCH and MM low). From each, it holds SEARCH_EN high through a long match-line reset, and then checks that the reset and the next two searches decide right. It covers the overlap of SEARCH_EN with MLRST from the design review and the specification's start-up row.

## What the testbench contains

The word (moucam_word, on its own supply VWORD) has its 16 SL drivers, 16 write drivers and 16 read senses, and drives input 8 of the synthesised encoder, which has the most gate load of the 16 inputs, through 12.8 fF of MM wire. The other fifteen encoder inputs are held high, as words that mismatch. Every supply ramps from 0 V to VDD in 200 ns, and every control comes through a bench buffer on the ramping supply. The encoder netlist is read from `build/moucam_encoder.sp`, so you must run `make encoder` before the first run.

| Cycle | What happens |
|---|---|
| ramp | supplies rise from 0 V in 200 ns; a bench NMOS holds KP low until cycle 2; MLRST, SEARCH_EN and WL low, PRE_N asserted |
| 0 | write A5C3, the complement of the data, with MLRST held low |
| 1 | write 5A3C, with MLRST held low |
| 2 | SEARCH_EN rises at 3.0 ns with no reset before it (key DA3C), and the KP device releases at 4.0 ns; MLRST rises at 5.5 ns |
| 3 | MLRST falls at 7.0 ns (11.5 ns of overlap) while SEARCH_EN stays high, and a search of DA3C starts at once |
| 4 | normal cycle: SEARCH_EN falls at 0.5 ns, one reset from 0.8 to 2.5 ns, search of 5A3C (match) at 3.0 ns |
| 5 | normal cycle, search of DA3C (mismatch at bit 15, the farthest from the DMLSA) |
| 6 | normal reset; bench devices pull d low and hold KP high from 2.6 ns, SEARCH_EN rises at 4.0 ns, the devices release at 5.2 ns, MLRST rises at 5.5 ns |
| 7 | key 5A3C; MLRST falls at 7.0 ns while SEARCH_EN stays high, and a search of 5A3C starts at once |
| 8 | normal cycle, search of DA3C (mismatch) |
| 9 | normal cycle, search of 5A3C (match) |
| 10 | normal reset; the encoder has captured both results |

The write cycles keep MLRST low so that the first overlap is the first reset the latch ever sees. The search that starts when each overlap ends agrees with the wrong state, so each judged search must move MM away from it: a match and then a mismatch after the latched mismatch, a mismatch and then a match after the latched match.

### Latched mismatch

At a 0 V supply every node is at 0 V, so an `.ic` cannot set MISMATCH or the MM latch high. A long, narrow bench NMOS (0.15/1 um) on KP therefore holds KP low from the start of the ramp. The DMLSA latch only closes while SEN is high, because the foot of its KP pull-down is gated by SEN, and while SEN is low the pair and the d restore device pull KP up (to 0.85 V at ff_hot). The bench device therefore stays on through the two writes and is turned off 1 ns after SEARCH_EN first rises, when the latch holds MISMATCH by itself. MISMATCH sets the MM latch.

### Latched match

SP is a NOR of MISMATCH and node d, and SP holds d low through MNH, so the match side latches once d is low with MISMATCH low. After the normal reset of cycle 6, a bench NMOS (0.3/0.13 um) pulls d low while SEN is low. It must beat the d restore device, so it is short. SP rises and clears MM. When SEARCH_EN rises, SP keeps SEARCH low, so no search starts.

With ML and SML at 0 V, MP2 and MP3 are fully on and drain KP into the held d node. At ff_hot this drain beat the keeper and flipped the latch to a mismatch within a few nanoseconds (first version of this phase, startup, ff_hot, schematic, 2026-12-23). A bench PMOS (0.3/0.13 um) therefore holds KP up while d is forced. Both devices release 0.3 ns before MLRST rises, and the state is measured 0.25 ns later, just before the MLRST edge. KP is then 0.72 to 0.81 V (printed, not judged), as it would be in a latch that powered up this way.

### Ramp rate

The latch state that the ramp leaves is forced and measured before each reset, so the ramp rate changes nothing that is judged. The ramp was 1 us in the first version of this testbench. With 200 ns the ramp takes 7 s of CPU time instead of 20 s (startup, tt, the ramp alone, 2026-12-23). With an earlier version, which released KP before the first cycle, a 100 ns ramp at tt and ff_hot gave the same state after the ramp, no errors, search times within 7 ps and an overlap peak within 0.1 uA of the 1 us runs.

## Checks

The figure `errors` counts each of the following that fails. Every value starts at one that fails its check, so a failed measurement fails. Every node is probed by its schematic name, so a missing node voids the run.

- KP is below 10% and MISMATCH above 90% of VDD just before the KP device releases.
- MISMATCH and MM are high and KP is low just before the first overlap.
- d is below 10% of VDD, KP above half, MISMATCH below 10% and SEN above 90% while the d and KP devices are on, SEN high.
- SP is high, d, MISMATCH and MM are low, and MLRST is still low just before the second overlap, and SEARCH stayed low from 63.5 ns on.
- Each cell holds the complement after cycle 0 and the data after cycle 1 (Q of all 16 cells).
- In each overlap, MLRST is high for at least 10 ns and SEARCH_EN stays above 90% of VDD all that time.
- In each overlap, SEN stays below 10% of VDD from 0.5 ns after the MLRST edge, and SEARCH stays below 10% of VDD from the MLRST edge itself. SEARCH gates the ML charge device MN1, so this is the check that no crowbar forms through MN1 and the ML reset device.
- In each overlap, the average word current from 2 ns after the MLRST edge to its release is at most 2 uA, the specification's residual limit for a word.
- At the end of each overlap, KP is above 90% of VDD and MISMATCH, SP, ML and SML are below 10%.
- At each judged SEARCH_EN edge, MISMATCH is low. SP at that edge is printed.
- Each match ends with MM and MISMATCH low and SP high, and each mismatch with MM and MISMATCH high and SP low, each with an MM edge after SEARCH_EN.
- The encoder shows no hit after cycle 3, a hit at address 8 after cycle 4, no hit after cycles 5 and 8, and a hit at address 8 after cycle 9.

If KP or d loses its name, its bench device lands on a new floating node, and the check of MISMATCH or SP before the reset fails. The overlap figures, the match time and the mismatch time are the worse of the two phases.

## Results

Bench startup, schematic, nominal models, 2026-12-23, `--samples 0`, one corner a run, run folders `build/run/periph_startup5_CORNER`. The match and mismatch times run from SEARCH_EN to the MM crossing at the encoder input.

| Corner | errors | latched mismatch set | latched match set | overlap_search_mv | overlap_peak_ua | overlap_word_ua | match_time_ns | mismatch_time_ns | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | yes | yes | 641.6 | 79.2 | 0.054 | 1.316 | 1.152 | 119 |
| ss_cold | 1 | yes | yes | 430.1 | 31.3 | 0.046 | 2.140 | 1.936 | 106 |
| ff_hot | 1 | yes | yes | 656.4 | 126.9 | 0.119 | 1.388 | 1.067 | 127 |
| sf_cold | 1 | yes | yes | 458.7 | 46.8 | 0.046 | 2.287 | 2.019 | 108 |
| fs_cold | 1 | yes | yes | 504.3 | 41.0 | 0.048 | 1.484 | 1.313 | 114 |

In that first run (schematic, before the SP clear moved to SENB), at every corner the one error is SEARCH rising in the second overlap, the one that starts from the latched match. Every other check passed, the latched-mismatch phase included. The cause and a tried fix are in the note on the SEARCH pulse after a latched match. The start-up row was missed until that was mended.

Since the core is drawn, the testbench runs on the extracted core, with the SP clear of the reset on SENB (see the note on the SEARCH pulse after a latched match). Sign-off run of `signoff/moucam.toml`, 2026-12-23, run folder `build/run/s9_signoff/spec/startup/CORNER`, six runs at a time:

| Corner | errors | overlap_search_mv | overlap_word_ua | match_time_ns | mismatch_time_ns | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 0 | 13.4 | 0.077 | 1.296 | 1.124 | 123 |
| ss_cold | 0 | 11.0 | 0.061 | 2.447 | 2.241 | 112 |
| ff_hot | 0 | 16.9 | 0.149 | 1.031 | 0.871 | 131 |
| sf_cold | 0 | 13.0 | 0.063 | 2.240 | 1.982 | 113 |
| fs_cold | 0 | 10.3 | 0.066 | 1.698 | 1.506 | 100 |

In the first table the CPU time is ngspice's analysis time, with two runs at a time and other work on the machine. The previous version of the testbench, with the latched mismatch only, took 76 s at tt under the same load.

To show that the testbench catches the fault it was first written for, an earlier version was rerun at tt (2026-12-22) on a copy of the netlist in which the reset's SEN gate ignores MLRST, so SEN follows SEARCH_EN. It reported 3 errors: SEN and SEARCH stayed at VDD through the overlap, the word drew 113.8 uA through MN1 and the ML reset device, and ML stood at 0.24 V when the reset released. That copy is not part of the project.

## Simulation settings

The transient step is capped at 1 ns. With the cap at 50 ps the 1 us ramp alone took 373 s of CPU time at tt. With the cap at 0.1 ns the figures at tt agreed with the 1 ns run within 10 ps and 0.3 uA. A 5 ns cap saved no time.

An earlier version of the testbench on the footed latch stopped at ff_hot with 'timestep too small' near node pre_n, 1.064 us into the run (startup, ff_hot, schematic, 2026-12-22). After the KP device was kept on until SEN first rises, the run at ff_hot completed. The cause of the step failure was not found, so a future change to the word may bring it back.

ngspice reads `xw.xb$bit.q` inside a loop as a variable called `bit.q`, so the deck writes `xw.xb{$bit}.q`.

## Limits of this testbench

- Mismatch samples were not run, and the testbench has no mismatch row.
- The testbench probes and forces KP, d, MISMATCH, SP, SEN, SEARCH, ML, SML and the Q node of every cell. The drawn core labels each of them in its top cell (d as xsense_d, SEARCH as xsense_search, the Q nodes of bits 0 to 3 as xb0_q to xb3_q), and the testbench uses those extracted names, so it runs only on the extracted core.
- The encoder's other fifteen inputs are static, so the encoder sees no other word's MM edges.
