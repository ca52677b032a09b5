# Python model

The model in `moucam/model.py` follows one word's search through the nodes that the DMLSA decides on, from SEARCH_EN to MM at the encoder input. Each node is a capacitance driven by the current of the devices that feed it, and every current and capacitance comes from block testbenches run on the extracted core. You can run it as the specification's one-line command:

```
python3 -c 'import moucam.model as m; print(m.search(0xB5E7, vdd=1.0, corner="ss", temp=-20))'
hit=True address=0 multi_hit=False search_time=2.357 ns energy=2350.2 fJ p_wrong=0.0435
```

The module-level `search()` reads the pattern of `make sim` (word w holds 0xB5E6 XOR 2^w). `Macro()` holds a table of its own, which its `write(address, word)` changes. A supply outside 1.0 to 1.32 V, a temperature outside -20 to 85 C, a process other than tt, ss, ff, sf or fs, and a word or address that is not an integer in range raise ValueError with the valid range. Between the grid points of the parameter table (1.0, 1.2 and 1.32 V by -20, 27 and 85 C for each process) the search time, energy and chance of a wrong decision are interpolated bilinearly from the four neighbouring points.

## Equations

Each node of the path obeys

C_n(V_n) dV_n/dt = I_n(V_in, V_n)

where I_n is the current into the node from its driver and load with the driving node at V_in, read from a DC table, and C_n(V_n) is the node's capacitance at its own level. The nodes, from the start of the search:

| Node | Driven by | Current table (input, node) |
|---|---|---|
| SENB | moucam_ctrl from SEARCH_EN (a 0.1 ns ramp) | senb |
| SEARCH | search NOR from SENB | search |
| ML | MN1 with MP1, less the current of the closed match switches | ml (SEARCH, ML), switch (ML, SML) |
| SML | n closed match switches, n the number of differing bits | switch |
| d | MP2 against the d sink | d (ML, d), d_sink (SEARCH, d) |
| KP | MP3 against the KP sink, and MN3 once MISMATCH rises | kp (SML, KP), kp_sink (SEARCH, KP), latch (MISMATCH, KP) |
| MISMATCH | latch inverter from KP | mismatch |
| SP | SP NOR from d, with MISMATCH low | sp |
| spb | hold stage's SP inverter | spb |
| qb | clear device from spb (match) or set device from MISMATCH (mismatch), each against the held feedback | clear, set |
| MM | output inverter into the encoder gates and 15.8 fF of wire | mm |

The d and KP tables are taken with SEARCH at VDD. The sinks are switched by SEARCH, so the model adds the sink's own current at the present SEARCH level and removes it at VDD. Two couplings start the search: SEARCH_EN's edge pushes charge into SENB, and KP starts above VDD by the charge that MLRSTB's rise at the end of the reset couples onto the floating node, V_KP(0) = VDD (1 + C_MLRSTB,KP / C_KP).

The search time is the sum of four stages, each ending at a node's VDD/2 crossing:

| Stage | Ends when |
|---|---|
| SEARCH gate | SEARCH rises through VDD/2 |
| line charge to the trip level | d (match) or KP (mismatch) falls through VDD/2 |
| regeneration | SP (match) or MISMATCH (mismatch) rises through VDD/2 |
| MM stage | MM crosses VDD/2 |

V_D and V_K are ML and SML at the decision. A search's time is its latest word's. A single differing bit is the slowest mismatch, and the far and near bit are the same case here, because the extracted netlist carries capacitance only.

Energy is the sum of the budget lines, each a capacitance and a swing at VDD:

| Line | Capacitance and swing |
|---|---|
| SL drivers | 8 toggling columns (the mean over random keys) of 16 times (the word's SL pin and 1.65 fF of wire), full swing |
| ML and SML | C_ML times ML and C_SML times SML at each word's decision, at VDD |
| DMLSA internal nodes | SEARCH, d and SP (match) or SEARCH, KP and MISMATCH (mismatch) of each word, full swing |
| pair and sink | the d and KP sink currents over each word's decision time, at VDD |
| control lines | MLRST, MLRSTB, SEN and SENB, each 16 word pins and 15.8 fF of wire, full swing |
| MM stages | qb and MM of each MM line that changes, full swing |
| encoder | the plan's 142 fJ at 1.2 V (99 fF), which no block testbench measures |

The chance of a wrong decision is 1 - prod(1 - p_w) over the words. A matching word fails when the condition-3 gap (ML 3.0 ns after SEARCH_EN less ML at the match decision) is negative, p_w = Phi(-gap / sigma_gap). A mismatching word fails when SP could rise before MISMATCH, p_w = Phi(-t_race / sigma_race), where t_race is the time from the MISMATCH decision to SP's VDD/2 crossing in the same word with MISMATCH held low (condition 2). sigma_gap is the gap's sigma over the dmlsa_margin samples, and sigma_race is the sigma of the sampled match time as a share of its mean, times the model's match decision time at that point. Both are taken from the samples of the sign-off run build/run/b16_signoff (50 each at ss and sf, 1.0 V, -20 C and 85 C, extracted core), the larger of ss and sf at each temperature, and interpolated in temperature. The samples were not taken at other processes or supplies, so the chance there is an estimate that assumes the same spread.

## Block testbenches

`python3 -m moucam.blocks` writes two decks in the run folder, each including `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so at a corner they simulate the extracted core's devices and wires. It checks first that the netlist's moucam_core has every node it forces (ML, SML, kp, sp, mismatch, xsense_search, xsense_d, xhold_qb, xhold_held, xhold_spb), because a voltage source on a missing node would silently make a new one.

| Parameters | Testbench |
|---|---|
| the 15 current tables | DC sweeps on the core alone, 17 by 17 points from 0 to VDD. The node of each table and its input are forced by voltage sources, and every other forced node is held at its level during that stage. senb is swept on moucam_ctrl. |
| node capacitances C(V) | AC at 100 MHz on one word (moucam_word with the extracted core) with the MM load of the encoder (its five gates on MM8 and 15.8 fF of wire), at 10, 30, 50, 70 and 90% of VDD, every other node held |
| SEARCH_EN to SENB and MLRSTB to KP couplings | a triangle of 0 to VDD and back in 1 ns each way on the driving node, with the other node held; the charge is half the difference of the two ramps' integrals, in which the held node's DC current cancels |

The block testbenches take 25 to 30 s of CPU at a corner. `make model-params` runs them for each process at the nine points of the grid (`signoff sim ... model_params --corner C --samples 0 --at vdd=1.0,1.2,1.32 --at temp=-20,27,85 -j 3` into build/run/model_params_C) and writes `moucam/params.csv` with `python3 -m moucam.params_table`. The table's first lines name the command, the run folders and the date.

## Agreement with the core testbench and the whole macro

The model testbench `model` (`python3 -m moucam.agreement`) runs the block testbenches at the corner, fits the model to them, then runs benches/core.sp on the same netlist. It drops the deck's includes of the core and of the kit's standard cells, which `$SIGNOFF_NETLIST` carries, and includes cells/moucam_word.sp and benches/array_lines.sp from the project, as signoff does for a deck. The core testbench's full matches (searches 3 and 5, the slower taken), far-bit mismatch (search 4) and near-bit mismatch (search 6) are each compared with the model's match and single-bit mismatch, and search_time_error_pct is the worst of the three per-case errors, |model - core| / core. A per-case error is used rather than the error of the worst time, because the model's search time of a search is the latest word's, so both the match and the mismatch time must hold, and a model that swapped the two could meet the worst time alone. The testbench exits non-zero when ngspice fails, a search or figure is missing, or a search has no MM crossing.

The testbench `model_macro` (`python3 -m moucam.agreement --macro`) fits the model in the same way and then runs benches/macro_search.sp, which `scripts/write_macro_bench.py --search` writes. It is the whole macro, with the extracted core in every word, bits 4 to 15 and the periphery as schematics with their wire, and the synthesised encoder on its kit cells. Every input comes through the macro testbench's two-inverter driver, and every output carries an inverter and 5 fF. The words start with their data (word w holds 0xB5E6 XOR 2^w), and the searches B5E6, B5E7, B5E6, 35E6, B5E6, B5F6 and B5E6 each move one MM line against the result before it: word 0 (bit 0), word 15 (bit 15, the farthest from its DMLSA) and word 4 (the first schematic cell). The slowest timed match and the slowest single-bit mismatch, from SEARCH_EN at half VDD to MM at half VDD at the encoder input, are compared with the model's, and search_time_error_pct is the worse of the two. The testbench fails when an MM line ends a cycle wrong or a timed edge is missing.

Sign-off run build/run/b16_signoff of 2026-12-24 (extracted core, nominal models):

| Corner | Core testbench: match, model / core (ns) | Single-bit mismatch, model / core far / core near (ns) | Error | Whole macro: match, model / macro (ns) | Single-bit mismatch, model / macro (ns) | Error |
|---|---|---|---|---|---|---|
| tt | 1.333 / 1.331 | 1.173 / 1.171 / 1.171 | 0.17% | 1.333 / 1.324 | 1.173 / 1.157 | 1.35% |
| ss_cold | 2.357 / 2.497 | 2.222 / 2.304 / 2.303 | 5.60% | 2.357 / 2.507 | 2.222 / 2.303 | 5.98% |
| ff_hot | 1.080 / 1.062 | 0.907 / 0.915 / 0.914 | 1.70% | 1.080 / 1.055 | 0.907 / 0.904 | 2.37% |
| sf_cold | 2.257 / 2.308 | 2.084 / 2.071 / 2.070 | 2.20% | 2.257 / 2.296 | 2.084 / 2.059 | 1.66% |
| fs_cold | 1.600 / 1.741 | 1.441 / 1.564 / 1.564 | 8.12% | 1.600 / 1.754 | 1.441 / 1.557 | 8.81% |

The model is fastest against the circuit at fs_cold and ss_cold, where the SEARCH gate, the regeneration and the MM stage are each some tens of ps slower in the circuit (note on the search waiting for the MLRSTB line). The core deck took about 54 s of ngspice analysis at a corner, and the whole-macro deck 451 to 581 s.

## Planted fault

tests/faults/ml_charge_quarter_width.patch draws MN1 at 0.22 um, a quarter of its width. Both [[fault]] entries rebuild the layout. The patched copies were run by hand with `signoff sim ... --corner ss_cold --samples 0` on 2026-12-23, before the core testbench carried the array's control-line loads, the core testbench in build/fault_copy/build/run/model_fault_core and the model testbench in build/fault_copy2/build/run/model_fault_ss_cold; `signoff run --only faults` was not run.

| Figure | Design | Patched copy |
|---|---|---|
| core search_time_ns, ss_cold, -20 C and 85 C | 2.43, 2.65 | 3.25 (2 wrong decisions), 3.88 (4 wrong decisions) |
| model_search_time_ns, ss_cold | 2.357 | 3.101 (match; single-bit mismatch 2.810) |

The model's figure passes the 3.0 ns limit by only 0.10 ns, and the model still agrees with the patched core within 7.13% there (match 3.101 against 3.249 ns).

## Attempts

1. The first model took the d and KP tables at SEARCH = VDD for the whole search and started KP at VDD. It agreed within 2.3 to 4.0% at tt, ss_cold, ff_hot and sf_cold, and 9.72% at fs_cold (runs build/run/model_CORNER). A lab copy of the core deck with waveforms (build/run/model_lab_fs) showed the cause: KP in the model fell from the start, before SEARCH had turned its sink on, while the core's KP sat at 1.12 V, lifted by MLRSTB's edge, and fell only once SEARCH rose. The sink correction and the lifted start were added, and both come from block testbenches (d_sink, kp_sink, and the MLRSTB to KP coupling).
2. A coupling matrix between every pair of path nodes was then added, from AC transcapacitances at five biases, to carry each stage's Miller charge. The per-stage comparison at fs_cold agreed within 20 ps at every node, but the model became 5 to 10% slow at the other corners (tt 7.47%, ff_hot 8.71%, sf_cold 10.46%; runs build/run/model2_CORNER). Taking each pair both ways, and by a ramp's charge instead of AC, moved the couplings little and left tt 12% slow in a lab evaluation of the tables (build/run/model_p3, model_p5tt). Zeroing one pair at a time showed d to SP and SP to SEARCH as the largest terms. The matrix was removed and only the two edge couplings kept, which gave the table above. Why the full matrix overshoots at the fast corners is not resolved.
3. A race spread in volts (ML's climb from the MISMATCH decision to the free SP crossing, against the gap's sigma) gave a chance of a wrong decision of 0.86 at ss, 1.0 V, -20 C, because ML is nearly flat there and a few mV of climb takes 0.4 ns. The race is a race in time, so its spread is now the sampled match time's.
4. The fault's first patch changed only the netlist. `make layout` then stopped twice: the script's join of MN1's two fingers found one finger, and with that handled, the narrower device put ML's Metal1 next to MISMATCH's. The patch handles a single finger and moves the row's last chain right (by 0.9 um past the segment's start).
