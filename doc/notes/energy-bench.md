# Search energy testbench

The energy testbench (`benches/energy.sp`) runs the whole macro with a random stored pattern and random keys, both drawn once with a fixed seed and written into the deck. Two of the six judged keys are stored words, so one MM line falls in each of those searches and rises again in the next, and the encoder's outputs move. The pattern is set by `.ic` together with every MM latch at 0, and each of these nodes is read at the first time point. PRE_N stays low and every write and read control stays idle. MLRST is high from the start, for the reason given in "Macro level and its testbench".

Cycle 0 starts up, cycle 1 is a warm-up search that is discarded, and cycles 2 to 7 are six judged searches of 10 ns each. The energy is taken over whole cycles, 20 to 80 ns, and divided by 6 and by 256 for `fj_per_bit`.

The macro sits on its own supply, VMACRO. Each switching input pin (SD0 to SD15, MLRST, SEARCH_EN, CLK, EN and RST_N) is fed from its bench driver through a 0 V source, and the pin is charged to the macro at VDD times the charge that flows into it. That is what any driver must deliver to the pin, and it holds the whole line on the pin (the MLRST line with every word's reset gates, for example). The bench drivers' own switching belongs to the bench, so their supplies (VSD, VCTL, VCLK and VIDLE) only give a second figure, `energy_with_bench_drivers_fj`. The output loads have their own supply, which is not counted.

Until 2026-12-23 the figure was the sum of VMACRO and the four driver supplies. On the same netlist (energy, tt, schematic, 2026-12-23, run folders build/run/pre_energy_tt and build/run/pre_energy_pins) the old sum gave 2099.5 fJ a search and the pin count gives 2042.3 fJ, so the drivers' own switching was 57 fJ a search, most of it in the 16 search-data drivers. The testbench also prints `decision_errors`, the MM lines that disagree with the key at the end of each judged search (not part of the figure).

## How the total is split

The macro has one VDD, so its parts cannot be taken from separate supplies. Each part is instead VDD times the charge that flows through the channels of its PMOS pull-ups, that is every PMOS with its source on VDD, taken from the model's `ids`.

| Part | What it contains |
|---|---|
| SL drivers | pull-ups of the 16 search-line drivers, and the charge into the SD pins |
| ML and SML | the charge that MN1 passes into ML, which also fills SML through the match switches |
| DMLSA internal nodes | every other DMLSA pull-up (MP1 included), less the ML and SML charge |
| pair and sink | the tail MP4, which conducts only from SEARCH to the decision |
| MLRST and SEARCH_EN lines, reset devices | pull-ups of the match-line reset and of the search control, and the charge into the MLRST and SEARCH_EN pins |
| MM hold stages and MM lines | pull-ups of the hold stages |
| encoder and clock | pull-ups of the encoder's cells, and the charge into the CLK, EN and RST_N pins |
| remainder | total less the parts: junction and gate charge drawn straight from VDD, and leakage |

The device lists in the deck follow the leaf cells and `build/moucam_encoder.sp`. A device that is no longer there counts in `missing_devices`, and the parts are then not printed, while `fj_per_bit` still comes from the supplies. Device names change on an extracted core, so the split must be run on the schematic there. A pull-up that is added to a cell and not to the lists ends up in the remainder. A missing supply current counts in `missing_supplies` and, like a wrong start state, sets `fj_per_bit` to 1000.

## Results

Energy testbench, tt (1.2 V, 27 C), schematic, nominal models, run 2026-12-22 on the DMLSA with its SEN-gated latch foot. The budget column is the search-energy budget of the moucam architecture (section Budgets). The start state was right (`start_errors` 0), no supply or device was missing, and every word mismatched every judged key as expected (`decision_errors` 0). The analysis took 489 s, against the 5 minutes budgeted.

| Part | Measured (fJ per search) | Budget (fJ per search) |
|---|---|---|
| SL drivers | 421.5 | 400 |
| ML and SML | 510.8 | 440 |
| DMLSA internal nodes | 372.9 | 240 |
| pair and sink | 167.0 | 140 |
| MLRST and SEARCH_EN lines, reset devices | 376.6 | 190 |
| MM hold stages and MM lines | 0.1 | 60 |
| encoder and clock | 163.2 | 150 |
| remainder | 3.6 | |
| Total | 2015.8 (7.87 fJ/bit) | 1620 (6.3 fJ/bit) |

The figure is over the specification's limit of 7 fJ/bit/search (1792 fJ per search) by 224 fJ, and every part but the MM stages is over its budget line. The MM part is near zero because a random key mismatches every word, so no MM line moves.

The first run, on the DMLSA before the latch foot, gave 2166 fJ a search (8.46 fJ/bit). Its reset part was 532 fJ, of which the KP pull-up of the reset (XRKP) drew 269 fJ while fighting the latch device MN3 in every mismatching word. The note on the KP reset crowbar gives the fix.

A copy of the testbench that integrates each device type over the 16 words gave these figures on the first netlist (fJ per search, same date):

| Device (16 words) | Node it drives | fJ per search |
|---|---|---|
| XRKP, reset | KP | 269.3 |
| XSN1, reset | SEN | 56.2 |
| XRI1, reset | MLRST inverted | 36.4 |
| XEI1, reset | SEARCH_EN inverted | 32.5 |
| MP1, DMLSA | x, then ML and SML through MN1 | 508.6 |
| XMI1, DMLSA | MISMATCH | 110.6 |
| XSG1, DMLSA | SEARCH | 96.4 |
| XMPK, DMLSA | KP keeper | 48.0 |
| XMPR, DMLSA | d | 45.4 |
| XSI1, DMLSA | SEN inverted | 40.8 |
| XSB1, DMLSA | SEARCH inverted | 30.1 |
| XSP1, DMLSA | SP | 1.8 |
| MLRST and SEARCH_EN drivers | the two lines | 138.0 |
| search-data drivers | SD inputs | 65.1 |
| clock, enable and reset drivers | encoder inputs | 42.6 |

## On the extracted core

Since the core is drawn, `benches/energy.sp` simulates the extracted core in every word, and the split by device can no longer be taken there, because the extracted devices carry the extractor's names. The testbench on the extracted core prints the SL drivers, the search control with its lines, the encoder's clock and the sixteen words as a whole; `benches/energy_split.sp` keeps the full split and is run on the schematic core with `signoff sim ... energy_split --schematic`. Both are written by `scripts/write_energy_bench.py`.

| Part | Extracted core (fJ per search) | Schematic core (fJ per search) |
|---|---|---|
| SL drivers | 543.8 | 454.9 |
| Search control and its lines, reset devices | 356.4 | 338.5 |
| Encoder and clock | 221.9 | 221.8 |
| Words (ML and SML, DMLSA nodes, pair and sink, MM stages) | 1743.2 | 992.8 |
| Total | 2865.4 (11.19 fJ/bit) | 2007.4 (7.84 fJ/bit) |

The extracted column is the energy testbench on the third drawing with the sizes of attempt 10 of the DMLSA sizing note (tt, build/run/s9_energy). The schematic column is energy_split on the sizes of attempt 9 (build/run/s8_energy_split), which differ from attempt 10 in the KP sink, the SP pull-up and the hold stage. The drawn core's wires add about 750 fJ in the words and 90 fJ on the search lines. The DMLSA sizing note ("What is not met on the drawn core") lists the nodes that carry it.

## Failures met

### Unsigned channel current

The first split used `ids` as it comes, and its parts added up to 297 fJ more than the total (tt, on an earlier working copy of the DMLSA, 2026-12-22). A copy of the macro with a separate supply for each part showed the search-line drivers at 422 fJ against 557 fJ from `ids`. The PSP model reports `ids` as a magnitude, with source and drain swapped internally when the drain is above the source. During each search about 54 fC a cycle flows back into the search-line drivers' supply over the 16 columns, and the unsigned `ids` counted it as drawn. Each current now takes its sign from the voltages of its two nodes. A split-supply copy run with that change (on a later working copy of the DMLSA and hold stage) agreed with the parts within 1 fJ for the SL drivers, the reset and the encoder, and within 15 fJ for the DMLSA supply, which carries the DMLSA, ML and SML, and pair parts together. The remainder of the testbench is now 3 fJ.

### A failed vector kept its old value

When a device vector is missing, ngspice keeps the previous value of the vector that the deck computes from it, so the integral succeeded on a stale current and the missing count stayed at 0. This was seen when the hold stage was rebuilt under a running copy (1077 fJ in the MM part). The computed vector is now deleted after each device, so a missing device makes its integral fail and counts in `missing_devices`.
