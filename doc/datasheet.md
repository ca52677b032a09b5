# moucam datasheet

moucam is a 16-word by 16-bit binary content-addressable memory (CAM) macro for IHP SG13G2, built from sg13_lv devices only. You write up to sixteen 16-bit words into it, and a search compares a 16-bit key with all sixteen words at once. One clock later you get the lowest matching address, a hit flag and a multi-hit flag.

It is made for the connection-filter table of an always-on wearable radio. The table holds the identifiers that the radio accepts, and every received identifier is searched against it. The radio never sleeps, so the energy of each search and the current that flows once a search has decided matter more than raw speed. moucam searches in at most 3.0 ns at 1.0 V and leaves at most 0.12 uA flowing in each word after its decision.

The array uses self-disable sensing, after the paper "A Self-Disable Sensing Technique for Content-Addressable Memories" (section II). Each 13-transistor cell closes a switch between the match line ML and a second line SML when its stored bit differs from the key bit. The differential match-line sense amplifier (DMLSA) of each word charges ML, compares ML with SML, and turns its own charge path off as soon as it has decided. The changes made to the published technique are listed under "Changes to the published technique".

## Block diagram

```
 SD[15:0] ──► 16 x moucam_sldrv ──► SL/SLB[15:0]
 D, WE, PRE_N ──► 16 x moucam_wrdrv ──► BL/BLB[15:0]
 RBL[15:0] ──► 16 x moucam_rdsense ──► Q[15:0]

 MLRST, SEARCH_EN ──► moucam_ctrl (once, at the array edge) ──► SEN, SENB, MLRSTB to every word

 word w (x 16), on WL[w] and RWL[w]:
   MLRST, MLRSTB, SENB ──► moucam_mlreset ──► clears ML, SML, SP; sets KP
   SEN, SENB ──► moucam_dmlsa ◄── ML/SML ── 16 x moucam_cell
                     │ MISMATCH, SP
                     ▼
               moucam_mmbuf ──► MM[w]

 CLK, RST_N, EN, MM[15:0] ──► moucam_encoder ──► ADDR[3:0], HIT, MULTI_HIT
```

| Block | Function |
|---|---|
| moucam_cell | 6T storage core, transmission-gate XOR driving the ML-to-SML switch, two-transistor read stack on RBL |
| moucam_dmlsa | charges ML, senses ML against SML, latches MISMATCH or raises SP, then turns its charge path off |
| moucam_mlreset | clears ML and SML and sets KP while MLRST is high, and clears SP while SENB is high |
| moucam_mmbuf | holds the word's result through the reset and drives MM[w] into the encoder |
| moucam_ctrl | makes SEN, SENB and MLRSTB once for all sixteen words |
| moucam_sldrv, moucam_wrdrv, moucam_rdsense | search-line driver, bitline precharge and write driver, and read-bitline precharge and sense of one column |
| moucam_encoder | priority encoder with registered ADDR, HIT and MULTI_HIT, synthesised to sg13g2_stdcell |

MM[w] is high when word w mismatched. The encoder takes the lowest word whose MM is low.

## Pins

The macro is the subcircuit `moucam_macro` in `cells/moucam_macro.sp`, with its ports in the order CLK, RST_N, EN, MLRST, SEARCH_EN, PRE_N, WE, D0 to D15, SD0 to SD15, WL0 to WL15, RWL0 to RWL15, Q0 to Q15, ADDR0 to ADDR3, HIT, MULTI_HIT, VDD, VSS.

| Pin | Direction | Function |
|---|---|---|
| CLK | input | encoder clock, whose rising edge captures ADDR, HIT and MULTI_HIT |
| RST_N | input | asynchronous reset of the encoder registers, active low |
| EN | input | encoder capture enable, active high |
| MLRST | input | match-line reset, active high: clears ML and SML of every word and prepares the DMLSA for the next search |
| SEARCH_EN | input | starts the search in every word on its rising edge, and stops sensing when it falls |
| PRE_N | input | precharge of BL, BLB and RBL, active low, held low in every search and idle cycle |
| WE | input | write enable, active high |
| D[15:0] | input | write data |
| SD[15:0] | input | search key |
| WL[15:0] | input | write word line of word w, active high, at most one at a time |
| RWL[15:0] | input | read word line of word w, active high, at most one at a time |
| Q[15:0] | output | read data, true polarity |
| ADDR[3:0] | output | lowest matching address of the previous search, registered |
| HIT | output | at least one word matched the previous key, registered |
| MULTI_HIT | output | two or more words matched the previous key, registered |
| VDD | supply | 1.0 to 1.32 V |
| VSS | supply | ground |

## Operation

Every operation (write, read or search) takes one 10 ns cycle. Times are from the rising edge of CLK. The macro testbench drives every input through a two-inverter driver with 80 ps source edges and loads every output with an inverter and 5 fF.

| Time (ns) | Event |
|---|---|
| 0 | CLK rises and the encoder captures the result of the last search, and SD and D change |
| 0.5 | SEARCH_EN falls |
| 0.8 | MLRST rises, and PRE_N falls if the last cycle released it |
| 2.5 | MLRST falls and SL and SLB have settled. PRE_N rises in a write or read cycle only |
| 3.0 | SEARCH_EN rises (search), WL[w] and WE rise (write), or RWL[w] rises (read) |
| 6.0 | WL, WE and RWL fall, and Q is valid |
| 10.0 | the next CLK edge brings the result of the search to ADDR, HIT and MULTI_HIT |

MM of every word is final within 3.0 ns of SEARCH_EN crossing half VDD, before the next CLK edge. Through the macro testbench's driver SEARCH_EN crosses half VDD about 0.2 ns after its 3.0 ns source edge at ss_cold and fs_cold, so at the slowest points MM can still be moving at 6.0 ns (lab copies of the core testbench with that driver, extracted core, run build/run/b16_lab3).

These rules keep the macro correct and its energy low:

- SEARCH_EN must fall before MLRST rises. If a reset overlaps SEARCH_EN, the words hold sensing off until MLRST falls and then search at once. The startup testbench covers that case.
- MLRST must fall at least 0.5 ns before SEARCH_EN rises, counted between the source edges. The search times below assume that 0.5 ns and the core testbench's driver, one 1.2/0.6 um inverter from 80 ps source edges, with which MLRST crosses half VDD 0.26 ns (ss_cold) to 0.36 ns (fs_cold) before SEARCH_EN. With 1.0 ns between the edges the search is 12 ps faster at ss_cold, and with 0.25 ns it is 0.23 ns slower, because SENB's gate waits for MLRST to finish falling across the array (lab copies of the core testbench, extracted core, run build/run/b16_lab_final).
- SD changes only at the start of the cycle, and SL and SLB stay static between searches, so only the key bits that change draw search-line energy.
- D changes only at 0 ns, while WL is low, which gives every write 4 ns of hold.
- PRE_N is released only in write and read cycles. A bitline or read bitline left floating through a long run of searches drifts and draws current in the read sense.
- MM holds its value through the reset, so an MM line only moves when its word's result changes. The result of a search appears at ADDR, HIT and MULTI_HIT after the CLK edge that starts the next cycle, and only while EN is high. ADDR is 0 when no word matches.

## Electrical characteristics

### Operating conditions

| Parameter | Range |
|---|---|
| Supply VDD | 1.0 to 1.32 V |
| Temperature | -20 to 85 C |
| Devices | sg13_lv_nmos and sg13_lv_pmos only |

The corners of the sign-off are tt (1.2 V, 27 C), ss_cold (ss, 1.0 V, -20 C), ff_hot (ff, 1.32 V, 85 C), sf_cold (sf, 1.0 V, -20 C) and fs_cold (fs, 1.0 V, -20 C). The search-time rows are also run at 85 C at every corner, because the match decision is slowest hot. Every figure is untrimmed and on nominal models unless a sample count is given.

### Characteristics

"Extracted" means that every word's core (the DMLSA, its reset and hold stage and bits 0 to 3) is the netlist extracted from the drawn core with capacitance only, and bits 4 to 15 and the periphery are schematic transistors with the extracted wire loads. "Schematic" means transistors with junction areas and estimated wires. The runs are `signoff run signoff/moucam.toml --out build/run/b16_signoff` and `signoff run signoff/moucam_core.toml --out build/run/b16_signoff_core`, both of 2026-12-24 on the design as committed, and the `make datasheet` runs named below. A row marked unmet is on the open list (`signoff/pending`) and is given with its best figure.

| Parameter | Limit | Result | Corner | Netlist | Run |
|---|---|---|---|---|---|
| Whole macro: write, read back, full match, single-bit mismatch at every bit, no hit | 0 errors | 0 errors at every corner | five corners | extracted | b16_signoff, macro testbench |
| Search time, SEARCH_EN to MM at the encoder input, worst of match and single-bit mismatch | at most 3.0 ns | 2.75 ns | sf, 1.0 V, 85 C (worst of ten points) | extracted | b16_signoff, core testbench |
| Search time, stretch | at most 2.2 ns | unmet: 2.31 to 2.75 ns at the four 1.0 V points of ss and sf | ss and sf, 1.0 V, -20 C and 85 C | extracted | b16_signoff, core testbench |
| Search energy, macro energy per search / 256, search-line drivers included, random pattern | at most 7 fJ/bit/search | unmet: 11.39 fJ/bit/search (2915 fJ a search) | tt | extracted | b16_signoff and datasheet_energy, energy testbench |
| Search energy, stretch | at most 3 fJ/bit/search | unmet: 11.39 fJ/bit/search | tt | extracted | b16_signoff, energy testbench |
| Residual supply current of one word, 2 ns after its decision, worst of match and mismatch | at most 2 uA | 0.12 uA | ff_hot | extracted | b16_signoff, core testbench |
| Self-disable holds: edges of SEARCH, SP or MISMATCH between the decision and the next reset | 0 | 0 at every corner | five corners | extracted | b16_signoff, core testbench |
| Start-up with the sense latch set wrong, then a reset that overlaps SEARCH_EN | 0 errors | 0 at every corner | five corners | extracted | b16_signoff, startup testbench |
| Wrong decisions on match and single-bit mismatch over 50 mismatch samples at each end | 0 | unmet: 0 of 50 at -20 C in this run, with SP within 17 mV of the 500 mV point in the far-bit race, and a sample set with other seeds fails there; 7 of 50 at 85 C (two matches decided late in each) | ss, 1.0 V, -20 C and 85 C | extracted | b16_signoff, core testbench |
| Cell write margin, mean less 4 sigma of 50 samples | at least 100 mV | 152 mV (ss), 117 mV (sf) | ss_cold, sf_cold | schematic | b16_signoff, cell_write testbench |
| Lowest read-bitline level over 3 us of searches only | at least 1.19 V | 1.320 V | ff_hot | schematic | b16_signoff, rbl_idle testbench |
| Read-sense supply current after 3 us of searches only | at most 1 uA | 0.015 uA | ff_hot | schematic | b16_signoff, rbl_idle testbench |
| DMLSA match trip below the ML ceiling, mean of 50 samples (project row) | above 0 mV | 9.3 to 21.6 mV | ss and sf, 1.0 V, -20 C and 85 C | extracted | b16_signoff, dmlsa_margin testbench |
| The same gap in sigmas of its spread (project goal) | at least 4 | unmet: 1.5 at sf, 1.0 V, 85 C, 3.4 at ss, 1.0 V, 85 C and 3.9 at sf, 1.0 V, -20 C; 5.2 at ss, 1.0 V, -20 C | ss and sf, 1.0 V, -20 C and 85 C | extracted | b16_signoff, dmlsa_margin testbench |
| Change of the match time for 1 fF added on node d (project row) | at most 0.1 ns/fF | unmet: 0.131 to 0.166 ns/fF | ss and sf, 1.0 V, -20 C and 85 C | extracted | b16_signoff, dmlsa_dload testbench |
| Model search time against the core testbench, worst of match, far-bit and near-bit mismatch | at most 10% | 0.17 to 8.12% (fs_cold worst) | five corners | model against extracted | b16_signoff, model testbench |
| Model search time against the whole macro, worst of match and single-bit mismatch (project row) | at most 10% | 1.35 to 8.81% (fs_cold worst) | five corners | model against extracted | b16_signoff, model_macro testbench |
| Model search time (project row) | at most 3.0 ns | 2.36 ns | ss_cold | model | b16_signoff, model testbench |
| Priority encoder: wrong outputs, and unknown outputs after reset | 0 and 0 | 0 and 0 (984 checks on each of the RTL and the gate netlist) | none | RTL and gate netlist | logic_bench |
| Routed encoder: route violations, and setup and hold slack with a 5% derate | 0, at least 0 ns | 0; setup 2.28 ns (slow) and 3.29 ns (fast), hold 0.264 ns (slow) and 0.104 ns (fast) | slow_1p08V_125C, fast_1p32V_m40C | routed | logic_flow |
| Drawn core: DRC, LVS, core testbench and planted faults | clean, matched, 0 errors, faults caught | SIGNOFF PASS | five corners | extracted | b16_signoff_core |

The whole-macro row is specified on schematic transistors and was run with the extracted core in every word. The rbl_idle testbench holds one column of sixteen schematic cells, with the match lines held by testbench devices in place of a DMLSA. The 7 of 50 samples that miss at 85 C decide both of their matches right but settle MM 2.89 to 2.99 ns after SEARCH_EN, within the 3.0 ns search time but past the testbench's 6.0 ns point, so each counts as wrong. The search energy is over its limit because the drawn core's wires toggle in every word (MISMATCH, SEARCH, KP, SEN and the sense amplifier's share of ML and SML). The schematic core with the sizes of the previous sizing attempt came to 7.84 fJ/bit/search (build/run/s8_energy_split). The sign-off run of `signoff/moucam.toml` ended with SIGNOFF FAIL, because the gap goals at ss, 1.0 V, 85 C and sf, 1.0 V, -20 C had not yet been put on the open list. Every figure that failed is on it now.

### Search time against supply

![Search time against supply and corner](datasheet_search_time.png)

The core testbench places one word with its search-line drivers and write drivers and moucam_ctrl, loads MLRST, MLRSTB, SEN and SENB with the other fifteen words and the lines' wire, and loads MM with the encoder gates of its heaviest input and their wire. MLRST and SEARCH_EN come through one 1.2/0.6 um inverter from 80 ps source edges, MLRST's 0.5 ns before SEARCH_EN's. It writes the word and then searches a single-bit mismatch at bit 0, a full match, a mismatch at bit 15 (the farthest from the DMLSA), a full match and a mismatch at bit 0, so that every judged search follows one with the opposite result. The search time is the worst of the four judged searches, from SEARCH_EN at half VDD to MM at half VDD at the encoder input.

`make datasheet` ran it at each process at 1.0, 1.2 and 1.32 V and at -20 C and 85 C on the extracted core, on 2026-12-24 (runs build/run/datasheet_core_tt, datasheet_core_ss_cold, datasheet_core_ff_hot, datasheet_core_sf_cold and datasheet_core_fs_cold). Every one of the 30 points decided every search right, with no extra edge after a decision, and left at most 0.12 uA flowing in the word (ff, 1.32 V, 85 C).

| Process | Temp (C) | 1.0 V (ns) | 1.2 V (ns) | 1.32 V (ns) |
|---|---|---|---|---|
| tt | -20 | 1.90 | 1.25 | 1.04 |
| tt | 85 | 2.09 | 1.46 | 1.25 |
| ss | -20 | 2.50 | 1.53 | 1.24 |
| ss | 85 | 2.71 | 1.78 | 1.48 |
| ff | -20 | 1.45 | 1.01 | 0.86 |
| ff | 85 | 1.65 | 1.22 | 1.06 |
| sf | -20 | 2.31 | 1.45 | 1.19 |
| sf | 85 | 2.75 | 1.82 | 1.52 |
| fs | -20 | 1.74 | 1.15 | 0.96 |
| fs | 85 | 1.86 | 1.31 | 1.12 |

The search is slowest at the low supply and hot, where the NMOS charge path is weakest and the match trip lies closest to ML's ceiling. Above 1.0 V every point also meets the 2.2 ns stretch. The testbench puts the other fifteen words on the control lines as their measured pin capacitance, which leaves out up to 14 ps of the whole array's Miller charge (note on the search waiting for the MLRSTB line). If your supply can sag to 1.0 V, budget 2.8 ns from SEARCH_EN to a valid MM.

### Search energy

![Search energy split](datasheet_energy.png)

The energy testbench sets a random pattern in the whole macro, with the extracted core in every word, keeps PRE_N low, discards one warm-up search and averages six random keys over whole 10 ns cycles at tt (1.2 V, 27 C). It counts the macro's own supply and the charge that flows into its input pins, and leaves out the switching of the testbench's own drivers (59 fJ a search more). `make datasheet` ran it on 2026-12-24 (run build/run/datasheet_energy).

| Part | Energy (fJ per search) |
|---|---|
| Search-line drivers and the SD pins | 543 |
| Search control, its SEN, SENB and MLRSTB lines, and the MLRST and SEARCH_EN pins | 397 |
| Encoder, its clock and the CLK, EN and RST_N pins | 222 |
| 16 words: ML and SML, the DMLSA nodes, the pair and sinks, the reset devices, the hold stages | 1753 |
| Total | 2915 (11.39 fJ/bit/search, against a limit of 1792 fJ or 7 fJ/bit/search) |

Each part is VDD times the charge through the pull-ups of its devices. In the extracted core the devices carry the extractor's names, so the testbench gives the sixteen words as one part, the total less the other three. No testbench splits the words' part on the extracted core. On the schematic core the energy_split testbench gives that split, and the notes on periphery energy and DMLSA sizing give its earlier figures.

### Decision waveforms

![ML, SML, KP, d, SP and MISMATCH in a full match and a far-bit mismatch](datasheet_waves.png)

The figure shows the word of the core testbench at ss, 1.0 V, -20 C, in the first judged full match (left) and the mismatch at bit 15 (right), from a rerun of that point with its waveforms written out (run build/run/datasheet_wave, made by `make datasheet` from build/run/datasheet_core_ss_cold). Time runs from SEARCH_EN at half VDD.

In the full match, ML rises towards its ceiling while SML stays within 20 mV of VSS. Once ML passes the match trip (V_D, 417 mV), MP2 is cut off, node d falls, SP rises at 2.03 ns and turns the search off, and MM falls at the encoder input at 2.50 ns. KP sags to about 0.8 V while its sink conducts, stays above the MISMATCH inverter's trip, and returns once the search is off. In the mismatch at bit 15, SML follows ML through the one closed switch. At 300 mV on SML (V_K) KP falls through the MISMATCH inverter's trip, MISMATCH rises at 1.94 ns, holds SP down and turns the search off, and MM rises at 2.30 ns. SP peaks at 170 mV in this race, against the 500 mV at which the testbench counts a wrong decision. After either decision the charge path stays off until the next reset, so ML and SML level off below their ceiling.

### Mismatch samples

![Search time over the mismatch samples](datasheet_samples.png)

The figure shows the search time of each of the 100 mismatch samples of the sign-off run (run build/run/b16_signoff, core testbench, ss, 1.0 V, 50 samples at -20 C and 50 at 85 C, extracted core), read from each sample's log. At -20 C every sample decided right, in 2.38 to 2.74 ns, but SP came within 17 mV of the 500 mV point in the far-bit race (483 mV), and a set of 50 samples with other seeds has made a wrong decision there, so the row is unmet at both ends. At 85 C the search time runs from 2.57 to 2.99 ns, and seven samples decided both of their matches right but late, with MM settling 2.89 to 2.99 ns after SEARCH_EN. The testbench takes every decision as final at the 6.0 ns point of the cycle, which the SEARCH_EN driver's delay puts about 2.86 ns after the SEARCH_EN crossing, so each of those samples counts two wrong decisions. The gap rows measure the margin between the match trip and the ML ceiling over the samples (3.4 sigma of the spread at ss, 1.0 V, 85 C and 1.5 sigma at sf, 1.0 V, 85 C).

## Changes to the published technique

The paper "A Self-Disable Sensing Technique for Content-Addressable Memories" describes the 13T cell (section II.A), the differential NAND match path from ML to SML (section II.B) and the DMLSA with its self-disable (section II.C), in a 0.13 um process at 1 to 1.2 V (Table I). moucam keeps the match path and the self-disable and changes the following.

| Change | Published | moucam | Why |
|---|---|---|---|
| Sizing for one threshold | sized for its own 0.13 um process | sg13_lv devices only, sized by three conditions at all five corners: no mismatch with both lines at 0 V, the far-bit race, and the match trip clearly below the ML ceiling | The kit's low-voltage devices come with a single threshold. ML is charged through an NMOS, so ML and SML top out near VDD less a threshold (about 0.45 V at ss_cold), and every DMLSA device gated from ML or SML is therefore a PMOS, with its trip level near threshold. |
| Match-line reset | "a reset circuit (not shown)" sets ML, SML and SP low before a search (section II.C) | `moucam_mlreset` in every word clears ML and SML and sets KP high while MLRST is high, and clears SP while SENB is high. Sensing (SEN) is held off while MLRST is high | Every search must start from ML = SML = 0 V with KP high, and a reset that overlaps SEARCH_EN must never make a path from VDD through the charge device into the ML clear. |
| MISMATCH buffer into the encoder | a buffer on MISMATCH shortens the search time (section III) | `moucam_mmbuf`, a hold stage set by MISMATCH and cleared by SP, drives MM[w] into the encoder's gates and 12.8 fF of wire | MM must hold the result through the next reset until the encoder captures it, and a line that keeps its value draws no energy when the word's result repeats. |
| Supply range | 1 to 1.2 V (Table I) | 1.0 to 1.32 V | The specification asks for the whole range. The low end sets the match-line ceiling and the search time, and the high end at 85 C sets the leakage that the residual-current row must absorb. |
| Transmission-gate XOR in the cell | the search bit reaches the switch gate through NMOS pass devices (section II.A) | a transmission gate on each side, so the gate of the ML-to-SML switch swings from rail to rail | At ss_cold the NMOS pass gate left G at 0.56 V and SML within 5 mV of VSS while ML rose, so every single-bit mismatch looked like a match (headroom testbench, schematic). |
| Read stack of the cell | a four-transistor decoupled read-out with its own precharge node (section II.A) | a two-transistor stack gated by RWL and Q on a read bitline precharged in the column | The XOR needs two more transistors, and the two-transistor stack keeps the cell at 13. Gating the stack by Q makes RBL fall for a stored 1, so the column's inverter sense gives true data. |

The design has changed further since its first cut. Each of these changes moves away from the published circuit or from what the first cut took over from it.

| Change | Why |
|---|---|
| SEN, SENB and MLRSTB are made once by `moucam_ctrl` at the array edge and run across the words, in place of a NOR and three inverters in every word | The per-word gates and their junctions were estimated at 100 to 150 fJ a search, for a function that every word shares. |
| Each half of the sensing pair has its own tail switch, where the published pair shares one tail device (MP4) | With one tail node, KP drained through MP3 and MP2 into the held node d after every match, and the word drew 3.74 uA at ff, 1.32 V, 85 C. With split tails the worst word draws 0.12 uA. |
| Each sink is a minimum switch on SEARCH in series with a long device whose gate is on VDD (0.15/0.45 um on KP, 0.15/1.2 um on the match node d) | The long devices set the two trip ratios, and keeping their large gates off SEARCH keeps that node light. |
| The match side is a node d, fed by MP2 against its own sink, and SP is a NOR of MISMATCH and d, where the published pair charges KP and SP directly (section II.C) | d falls as soon as ML cuts MP2 off, so a match is decided at a defined level of ML, below its ceiling. |
| The latch device MN3 has its own foot, gated by SEN | The latch opens during the reset, so the KP reset no longer fights MN3 in every mismatching word, which had cost 269 fJ a search. |
| The reset clears SP through a device gated by SENB instead of MLRST | In a reset that overlaps SEARCH_EN after a latched match, clearing SP before SENB had risen let SEARCH pulse for about 0.15 ns, and the word drew up to 127 uA. |
| ML and SML run 1.72 um apart in the cell with RWL between them, held low through every search, in place of the planned VSS track | In a full match SML floats beside the rising ML, and two lines at minimum space would couple enough to lift SML towards the mismatch trip. The drawn coupling is 0.044 fF a bit, and SML peaks at 20 to 60 mV in a full match (294 mV at ff, 1.32 V, against a mismatch trip of 560 mV or more). |

The figures in the two tables above, other than the last row's, were measured on the schematic core while it was being sized, and their runs are named in the design notes: published-cell headroom (the NMOS pass gate), DMLSA sizing (the shared tail, attempt 4), KP reset crowbar (the latch foot) and search pulse after a latched match (the SP clear). The last row's coupling and SML peaks are from the extracted core (core layout note, and the core testbench of build/run/b16_signoff).

## Layout

![Drawn core](moucam_core.png)

The drawn part of the macro is the core of one word, `moucam_core`: the DMLSA, its match-line reset, the hold stage and bits 0 to 3. It measures 39.79 um by 4.94 um (221.66 um²), at the word pitch set by the cell (4.32 um by 4.94 um), so words can stack into an array. `make layout` draws it in Magic from the kit's device generators, and `make picture` draws the picture above. The drawn core passes DRC and LVS, and its extracted netlist passes the core testbench at the five corners (build/run/b16_signoff_core, SIGNOFF PASS). The same run catches both planted faults, the d sink's long device drawn at 5 um and a via left out of the latch inverter's strap. The array, the column periphery, the search control and the encoder are not drawn.

Note that the sensing pair is not drawn as a matched pair. MP2 and MP3 sit 2.04 um apart in mirrored orientation with their two tail switches between them, because gathering the KP devices beside MP3 shortened the mismatch decision more than the pair's placement would help. The mismatch samples hold each device's own variation but no gradient across the pair, so this remains on the open list.

## Model

A Python model of the macro answers a search with its timing, energy and the probability of a wrong decision, without a simulation. It takes its parameters from the block testbenches at each process, supply and temperature, and interpolates inside that grid. You can call it in one line:

```
python -c 'import moucam.model as m; print(m.search(word, vdd=1.0, corner="ss", temp=-20))'
```

`word` is the 16-bit key as an integer. With no table of your own, `search()` reads the default table, the pattern of `make sim`, in which word w holds 0xB5E6 XOR 2^w, so a key of 0xB5E7 matches word 0 alone. `Macro()` gives you a table of your own, which its `write(address, word)` changes and its `search()` reads. The result has these fields:

| Field | Meaning |
|---|---|
| hit | True when at least one word matches |
| address | lowest matching address, None with no hit |
| multi_hit | True when two or more words match |
| search_time_ns | SEARCH_EN to MM at the encoder input, worst word |
| energy_fj | energy of the search, in fJ |
| p_wrong | probability of a wrong decision |

The model's search time is the sum of four stages (the SEARCH gate, the charge of ML and SML to the trip levels, the regeneration of d or KP, and the MM stage into the encoder load), each node following C(V) dV/dt = I(V) with currents and capacitances taken from DC and AC block testbenches on the extracted core. Its energy is the sum of the budget lines, each a capacitance and a swing at VDD. The probability of a wrong decision is a normal tail on the match trip's gap below the ML ceiling and on the far-bit race, with the spread taken from the 50 mismatch samples of the dmlsa_margin testbench at ss and sf, 1.0 V, so away from those points it is an estimate. The model testbench reruns the block testbenches at each corner, fits the model to them, and compares it with the core testbench run on the same netlist, and a second testbench compares it with the whole macro. Its search time agreed with the core testbench within 0.17% (tt), 1.70% (ff_hot), 2.20% (sf_cold), 5.60% (ss_cold) and 8.12% (fs_cold), worst of the match, the far-bit and the near-bit mismatch, and with the whole macro within 1.35% (tt), 1.66% (sf_cold), 2.37% (ff_hot), 5.98% (ss_cold) and 8.81% (fs_cold), worst of the match and the single-bit mismatch (run build/run/b16_signoff, 2026-12-24). The model is faster than the circuit at the slow-PMOS corners. The table that the module-level `search()` reads, `moucam/params.csv`, is written by `make model-params` from the block testbenches at every process, at 1.0, 1.2 and 1.32 V and at -20, 27 and 85 C.

The model raises ValueError, naming the valid range, for an unknown process, a supply or temperature outside the ranges above, or a word or address that is not an integer in range.

## Logic

The priority encoder is written in SystemVerilog (`rtl/moucam_encoder.sv`) and synthesised to sg13g2_stdcell by `make`, which also writes it as SPICE for the transistor-level testbenches. `make logic` runs its self-checking testbench and reset test in Icarus, on the RTL and on the gate netlist, and takes the gate netlist through the kit's OpenROAD flow, timing the routed encoder at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate. The testbench checks every single hit, no hit, every pair of hits, all sixteen and 256 random patterns against the Python model's encoder, with zero failures, and no output is unknown after reset (run build/run/logic_bench). The routed encoder has 114 cells besides fill in 1315 um² and no route violation, and its worst slack is 2.28 ns for setup and 0.104 ns for hold (run build/run/logic_flow). The timing assumes MM final 6.0 ns after the CLK edge and the outputs captured 2.0 ns before the next edge. At the slowest points MM settles up to about 0.2 ns after that (Operation), which the setup slack covers.

## How the figures were made

Every figure above except the drawn core is drawn by `scripts/datasheet_plots.py` from the runs that `make datasheet` makes and from the mismatch samples of a sign-off run. The drawn core is `doc/moucam_core.png`, drawn by `make picture`. The figures in this datasheet were made on 2026-12-24 with `make datasheet-core JOBS=4`, `make datasheet-energy JOBS=1`, `make datasheet-wave` and `make datasheet-plots DATASHEET_SAMPLES_RUN=build/run/b16_signoff`, the steps of `make datasheet`, on the design as committed with them.

| Figure | Testbench and points | Netlist | Run |
|---|---|---|---|
| `datasheet_search_time.png` | core, five processes at 1.0, 1.2 and 1.32 V, -20 C and 85 C, no samples | extracted | build/run/datasheet_core_tt, _ss_cold, _ff_hot, _sf_cold, _fs_cold |
| `datasheet_energy.png` | energy, tt, no samples | extracted | build/run/datasheet_energy |
| `datasheet_waves.png` | core, ss, 1.0 V, -20 C, rerun with its waveforms written out | extracted | build/run/datasheet_wave |
| `datasheet_samples.png` | core, ss, 1.0 V, 50 samples at -20 C and 85 C | extracted | build/run/b16_signoff |
| `moucam_core.png` | drawn core | layout | `make picture` |

`make datasheet` runs the core testbench once for each corner with `signoff sim signoff/moucam.toml core --corner C --samples 0 --at vdd=1.0,1.2,1.32 --at temp=-20,85`, which sets each process's supply and temperature in place of the corner's own, then the energy testbench at tt. signoff's decks write no waveforms, so the waveform run copies the deck and the cell netlist of the ss, 1.0 V, -20 C point, adds a `wrdata` line after its transient, and runs ngspice there with the same models and settings. The waveform data stay in build/ and are never committed. The mismatch samples come from the sign-off run named by `DATASHEET_SAMPLES_RUN`, by default build/signoff/moucam, where `signoff run signoff/moucam.toml` writes. The script fails, naming the file, when a run folder, a figure line or a waveform column is missing or cannot be read.

With the sign-off run sharing the machine, the 30 core runs took 37 to 77 s of ngspice analysis each, the energy run 528 s of analysis and the waveform run 54 s. signoff sim exits with an error when a row is missed, as the open search-energy row is at tt, so `make datasheet` reports that and goes on to the figures.
