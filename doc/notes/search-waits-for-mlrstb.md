# The search waited for the MLRSTB line

## Fault

In the whole macro the model's search time was 14% short of the extracted core's at ss_cold and 12% short at fs_cold, against the 10% that the model must meet. The model and its block testbenches agreed with the core testbench within 5%, because that testbench loaded the control lines lighter than the macro does and drove MLRST and SEARCH_EN through one inverter.

Runs of 2026-12-24, extracted core, nominal models. The whole-macro figures are the `model_macro` testbench (`python3 -m moucam.agreement --macro`, which runs `benches/macro_search.sp`), run build/run/b16_model_macro_before. The core testbench with the macro's control-line loads, run build/run/b16_core_loaded_before.

| Corner | Whole macro, match / single-bit mismatch (ns) | Model, match / single-bit mismatch (ns) | Error |
|---|---|---|---|
| tt | 1.340 / 1.146 | 1.333 / 1.173 | 2.34% |
| ss_cold | 2.740 / 2.527 | 2.357 / 2.222 | 13.98% |
| ff_hot | 1.075 / 0.899 | 1.080 / 0.907 | 0.84% |
| sf_cold | 2.357 / 2.112 | 2.257 / 2.084 | 4.21% |
| fs_cold | 1.825 / 1.613 | 1.600 / 1.441 | 12.33% |

The core testbench with the macro's loads gave 2.738 ns at ss_cold, -20 C and 2.922 ns at 85 C, as the whole macro did.

## Cause

SENB, whose fall starts every search, was the NAND of SEARCH_EN and MLRSTB, and MLRSTB was the line that also drives the sixteen KP reset gates. In the macro that line carries sixteen drawn cores' wire and gates and 15.8 fF more, and at slow PMOS it was still rising when SEARCH_EN rose 0.5 ns after MLRST fell. SENB's pull-down stack waited for it. The core testbench put 19.4 fF on MLRSTB, which rose in time, and the model's SENB table is swept with MLRSTB held high, so neither showed the wait.

## Repair

moucam_ctrl now makes its own copy of MLRSTB for the SENB gate, an inverter from MLRST that drives only the SENB and SEN gates. The MLRSTB line drives only the KP reset gates. Nothing in the drawn core changed.

A first version of the repair, with SEN's stage as before, brought the whole macro to 2.492 / 2.272 ns at ss_cold and 1.773 / 1.546 ns at fs_cold (run build/run/b16_model_macro_fix1). With SEN's stage changed as below, the sign-off run build/run/b16_signoff gave 2.507 / 2.303 ns at ss_cold and 1.754 / 1.557 ns at fs_cold, and the model agreed with the whole macro within 1.35% (tt), 5.98% (ss_cold), 2.37% (ff_hot), 1.66% (sf_cold) and 8.81% (fs_cold), and with the core testbench within 0.17 to 8.12%. The search energy came to 11.39 fJ/bit/search against 11.19 before the repair (energy testbench, tt).

The core, startup, margin and d-load testbenches now load MLRST, MLRSTB, SEN and SENB with the lines' 15.8 fF of wire and fifteen more word pins (`benches/array_lines.sp`). Each pin is the capacitance that the model's block testbench measures on the extracted word: SENB 2.35, MLRST 1.30, MLRSTB 1.43 and SEN 3.78 fF, where the old estimate from gate widths had left out the drawn wire. A lab copy of the core testbench with fifteen extracted cores in their place, each mismatching at bit 0, gave search times 4 to 14 ps longer at tt, ss_cold and fs_cold and took five times the CPU time. The pin capacitances are taken with the word's inner nodes held, so they leave out the charge that the rising SEARCH nodes couple back into SENB, which is the likely cause (runs build/run/b16_core_15cores_klu and b16_core_15, against b16_core_lincap). A first version placed one word with m=15, which the specification rules out for the project's own subcircuits.

The core, margin and d-load testbenches keep their one-inverter driver on MLRST and SEARCH_EN, and the startup testbench its two-inverter one. A first try drove the core testbench through the macro testbench's two inverters too. SEARCH_EN then crossed half VDD about 0.2 ns after its 3.0 ns source edge at ss, 85 C, which left the testbench's 6.0 ns judging point only about 2.8 ns after the crossing, and six of the first fifteen mismatch samples at 85 C counted their two matches as wrong at MM times of 2.82 to 2.91 ns (a sign-off run of that version, stopped part way; its folder was reused). The judging point was set with the one-inverter driver, and the whole-macro row carries the macro testbench's driver, so the core testbench's driver was left as it was.

## The reset's trailing edge

The copy follows the MLRST line, which falls slowly itself. Lab copies of the repaired core testbench with probes (run build/run/b16_lab_final, one-inverter driver as committed, -20 C) gave:

| MLRST source edge before SEARCH_EN's | ss_cold (ns) | fs_cold (ns) |
|---|---|---|
| 0.5 ns (the cycle of the datasheet) | 2.497 | 1.741 |
| 1.0 ns | 2.485 | 1.743 |
| 0.25 ns | 2.722 | 1.819 |

At the datasheet's cycle MLRST crosses half VDD 0.26 ns (ss_cold) and 0.36 ns (fs_cold) before SEARCH_EN, and the copy reaches 90% of VDD 0.07 ns after SEARCH_EN at ss_cold and 0.10 ns before it at fs_cold. A reset that ends 1 ns before SEARCH_EN therefore gains only 12 ps at ss_cold, while one that ends 0.25 ns before costs 0.23 ns. The MLRSTB line reaches 90% of VDD 0.45 ns after SEARCH_EN at ss_cold and SEARCH rises at 0.61 ns, so the KP reset devices are off when the search starts.

## SEN in the array

SEN carries about 80 fF in the array, sixteen pins of 3.78 fF and the wire, where the old testbenches had put 26.6 fF on it. A lab copy with SEN's first two-high stack at 3.6 um and the SEARCH_EN inverter before it doubled (run build/run/b16_probe_sen3) raised SEN at fs_cold 0.37 ns after SEARCH_EN instead of 0.94 ns, yet moved the search time by -16 ps there and +9 ps at ss_cold, because SEN only ends the d restore and opens the latch foot, long before either side trips.

The startup testbench with the array's loads then failed at tt, ss_cold, sf_cold and fs_cold (a sign-off run of that version, stopped part way; its folder was reused). SEN was at 0.45 V 1 ns after SEARCH_EN at ss_cold, where the testbench wants it high, and in a reset that overlaps SEARCH_EN it stayed above 10% of VDD for more than the 0.5 ns that the testbench allows after MLRST rises. Four versions of SEN's stage were run on the startup testbench with probes, extracted core, (runs build/run/b16_t2_sprobe to b16_t5_sprobe):

| SEN stage | SEN below 10% after MLRST rises in the overlap |
|---|---|
| NAND of SEARCH_EN and the MLRST copy, then a 2.4/1.2 um inverter | 0.72 ns (fs_cold), 0.95 ns (ss_cold) |
| the same with a 1.8 um pull-down on MLRST, fighting the pull-up until the NAND turns it off | 0.40 to 0.54 ns, ss_cold failing |
| the NAND driving a two-high 3.6 um PMOS stack whose other device MLRST gates, and a 1.8 um pull-down on MLRST | 0.43 to 0.56 ns, ss_cold failing |
| the same with a 3.6 um pull-down on MLRST (kept) | 0.13 to 0.40 ns at the five corners |

With the kept stage the startup testbench counted no error at the five corners. MLRST now carries 7.2 um more gate in moucam_ctrl, and the search at ss_cold, -20 C took 2.497 ns against 2.478 ns with the first stage (core testbench, runs build/run/b16_t5_core and the stopped sign-off run).

## The open rows under the array's loads

In the sign-off run build/run/b16_signoff, 7 of the 50 mismatch samples at ss, 1.0 V, 85 C made two late matches each, with MM 2.89 to 2.99 ns after SEARCH_EN, within the 3.0 ns search time but past the testbench's 6.0 ns point, against 1 of 50 before the testbenches carried the array's loads. The gap goals fell to 3.4 sigma at ss, 1.0 V, 85 C and 3.9 sigma at sf, 1.0 V, -20 C, against 4.1 and 4.4 before. Under the same loads without the repair the core testbench took 2.922 ns at ss, 85 C, against 2.705 ns with it, so the repair did not lower these figures by itself being slower; the margin testbench was not run without the repair. Both goals are on the open list, and no sizing attempt was made on them.

## What the model still leaves out

At fs_cold the circuit with the first version of the repair (the SEN stage of before) and the model part stage by stage as follows (lab copy of the core testbench with probes and the two-inverter driver, the other fifteen words placed as one word with m=15, run build/run/b16_probe_fix2 against the model fitted in build/run/b16_model_macro_fix1, match, times after SEARCH_EN):

| Node at half VDD | Circuit (ps) | Model (ps) |
|---|---|---|
| SENB | 165 | 144 |
| SEARCH | 472 | 410 |
| d | 1004 | 941 |
| SP | 1448 | 1347 |
| MM | 1764 | 1601 |

The line charge from SEARCH to d agrees within 1 ps. The SEARCH gate is 62 ps late in the circuit, the regeneration to SP 38 ps and the MM stage 62 ps. The model has no coupling between SENB and the sixteen SEARCH nodes that rise under it, and it keeps SEARCH high while SP rises, where the circuit's self-disable pulls SEARCH down and turns the d sink off during the regeneration. Neither was tried. The full coupling matrix of the model note's second attempt had overshot at the fast corners.
