# DMLSA sizing and the core bench

The DMLSA decides a search on two trip levels. The mismatch side trips when SML has risen far enough to cut MP3 below the KP sink, and the match side trips when ML has cut MP2 below the d sink. Both are ratios of a PMOS current to an NMOS sink, so the sf and fs corners bracket them, and ss and sf at 1.0 V have the lowest ML ceiling. This note gives the sizes, the three sizing conditions with the benches that measure them, the match path's budget, the energy recount, and the attempts that led here.

Unless a row says otherwise, figures up to the section "On the drawn core" come from the schematic on nominal models, run on 2026-12-23 with `signoff sim` on the netlist committed with this note. Runs marked "lab" are copies of the named deck run by hand from `build/run/dmlsa_lab`, as the tool notes describe, with the same models and the same per-sample seeds that signoff uses.

## Circuit

Three changes were made to the first sized cut, and the rest of the DMLSA is as before.

- The KP keeper is gone. Its 0.15/6 um PMOS had its channel on KP, which slowed every mismatch decision and had to be recharged by the reset in every mismatching word. After a match KP now floats near VDD, and off-state leakage moves it by well under 1 mV/ns at ff_hot.
- Each half of the pair has its own tail switch, XMP4 for MP2 and XMP4K for MP3. With one shared tail node and no keeper, KP drained through MP3 and MP2 into the held d node after every match (see the note on the KP droop after a match).
- The match side carries about four times the first cut's current. MP2 is 0.6 um wide and the d sink is a 0.15/0.13 um switch with a 0.15/1.2 um long device, where the first cut had 0.3 um and 0.15/5 um. Node d therefore falls about four times faster once ML has passed the trip, and MP2's doubled width keeps the trip level where the far-bit race needs it.

The split tail is a change to the published technique, whose pair shares one tail device (MP4). The datasheet must list it with its reason, the residual current after a match.

The table gives the sizes of the drawn core, attempt 10 below. Where the schematic sizing of attempt 6 differs, its size is given in brackets; the section "On the drawn core" says why each changed.

| Device | Size (um) | Why |
|---|---|---|
| MP1, MN1 | 0.9/0.13, two fingers each (0.6) | on the drawn core ML reaches the match trip about 0.5 ns sooner at sf, 1.0 V, 85 C than with 0.6 um; the far-bit race this costs is won back on the mismatch side |
| XMP4, XMP4K (tails) | 0.6/0.13 each | switches, not current sources; a 0.3 um KP-side tail leaves MP3 only 1.16 times the KP sink at fs_cold |
| MP2 | 0.6/0.13 | twice the first cut, so that the d sink can carry four times the current at the same trip level |
| MP3 | 0.45/0.13 (0.3) | widened with the KP sink, so that their ratio stays near its old value while KP falls sooner |
| KP sink | 0.15/0.13 switch on SEARCH, then 0.15/0.45 on VDD (0.15/1) | KP falls soon enough to win the far-bit race over the cold mismatch samples; MP3 is 1.21 times this sink at fs_cold with SML at 0 V (condition 1) |
| d sink | 0.15/0.13 switch on SEARCH, then 0.15/1.2 on VDD | sets V_D with MP2 |
| MISMATCH inverter | 1.2 PMOS in two fingers, 0.15 NMOS (0.6 PMOS) | with the 0.9 um MN1, SP peaks about 80 mV lower in the far-bit race at tt, -20 C than with a 0.6 um PMOS (lab) |
| SP pull-up stack | 0.45/0.13 each (0.3) | 0.6 um raised SP too soon in the far-bit race over the samples, and 0.3 um left the match 0.17 ns slower than 0.45 um at sf, 1.0 V, 85 C (lab) |
| MN3 and its foot | 0.3/0.13 each, foot gated by SEN | as in the first cut |
| Hold stage: SP inverter NMOS, set and clear devices, output NMOS | 0.9, 0.9, 1.8 and 1.6 um (0.45, 0.45, 0.9 and 0.8) | the hold stage takes 0.4 to 0.55 ns of the search time and lies outside the race, so speed there costs no margin |

The reset devices on MLRST were cut to minimum width (ML, SML and SP clears, 0.15 um each), and the search control's MLRSTB inverter, the MLRSTB and SEARCH_EN pull-ups of the SENB gate and the SEN pull-up stack were halved. In the whole macro the MLRSTB line's rise held back every search at the slow-PMOS corners, because the SENB gate waited for it; moucam_ctrl now gives the SENB gate its own copy of MLRSTB (note on the search waiting for the MLRSTB line), so only the SEARCH_EN edge starts a search. The core, startup, margin and d-load testbenches load MLRST, MLRSTB, SEN and SENB with the other fifteen words and the lines' wire.

## The three conditions

### Condition 1: no mismatch with both lines at 0 V

This is a DC analysis of the KP-side tail, MP3, the KP sink and the MISMATCH inverter (lab, `dc_c1.py`). KP is held at the inverter's trip point with ML and SML at 0 V, and the ratio is MP3's current over the sink's.

| Corner | fs_cold | fs, 85 C | ss_cold | tt | sf_cold | ff_hot |
|---|---|---|---|---|---|---|
| MP3 / KP sink | 1.55 | 2.09 | 1.97 | 2.48 | 2.65 | 3.28 |
| Inverter trip (V) | 0.48 | 0.48 | 0.52 | 0.62 | 0.55 | 0.68 |

### Condition 2: the far-bit race

The margin is taken as before. A copy of the DMLSA in which MISMATCH no longer reaches the SP gate, the SEARCH gate or MP1 gives the time at which SP would have crossed half VDD in the far-bit mismatch. The margin is that time less the time at which MISMATCH crosses half VDD in the real netlist (core bench, lab, `race.sh`).

| Corner | MISMATCH (ns after SEARCH_EN) | SP in the copy (ns) | Margin (ns) |
|---|---|---|---|
| tt | 0.80 | 1.06 | 0.27 |
| ss_cold | 1.30 | 1.65 | 0.35 |
| ff_hot | 0.76 | 1.08 | 0.33 |
| sf_cold | 1.43 | 2.06 | 0.63 |
| fs_cold | 0.86 | 1.07 | 0.20 |

Over the first ten mismatch samples at ss, 1.0 V (lab), the margin ran from 0.15 to 0.60 ns at -20 C and from 0.19 to 0.81 ns at 85 C. In the full 50-sample runs of the core bench, SP peaked at no more than 173 mV (-20 C) and 170 mV (85 C) in the far-bit mismatch, against the 500 mV at which a wrong decision is counted.

### Condition 3: V_D against the ML ceiling

The testbench `benches/dmlsa_margin.sp` searches a stored match twice. The first search gives V_D, ML when SP crosses half VDD. In the second a bench NMOS holds SP low, so the self-disable never acts, and ML 3.0 ns after SEARCH_EN is taken as the ceiling. The figure `gap_mv` is the ceiling less V_D, so a sample that decides late, on the slow final approach of ML, shows a small gap. Both searches run in the same sample. V_D and the ceiling share MN1 and the line they are read on, so the gap spreads less than either level does (a sigma of 5 to 8 mV, against about 8 mV for V_D and 11 mV for the ceiling). The project rows `dmlsa_gap_*` hold the mean above 0 mV, and goals hold the mean at 4 sigma or more.

| Point (schematic, 50 samples, run folder build/run/dmlsa_a3_margin) | Mean gap (mV) | Sigma (mV) | Mean / sigma |
|---|---|---|---|
| ss, 1.0 V, -20 C | 46.8 | 4.6 | 10.2 |
| ss, 1.0 V, 85 C | 40.7 | 5.1 | 8.0 |
| sf, 1.0 V, -20 C | 39.0 | 6.8 | 5.7 |
| sf, 1.0 V, 85 C | 24.6 | 7.9 | 3.1 |

The first cut gave a gap of 29 mV at ss_cold and 31 mV at sf, 1.0 V, 85 C on nominal models in the same testbench (lab). Condition 3 is met at three of the four points and missed at sf, 1.0 V, 85 C, which is at 3.1 sigma. The reason is given under "What is not met".

## Match path

The match path at the two slowest points, measured on the core bench's first judged match (lab, final netlist). Each stage ends at the crossing named. The budget column shares out the 3.0 ns limit less 0.4 ns, which is kept for the extracted wires of the drawn core.

| Stage | Budget (ns) | ss_cold (ns) | sf, 1.0 V, 85 C (ns) |
|---|---|---|---|
| SEARCH_EN to SEARCH at half VDD: SENB line and the SEARCH gate | 0.4 | 0.38 | 0.26 |
| ML charge until d falls through 70% of VDD | 1.0 | 0.43 | 0.94 |
| d from 70% to half VDD | 0.35 | 0.12 | 0.34 |
| SP to half VDD, through the SP gate | 0.4 | 0.39 | 0.34 |
| SP to MM at the encoder input, through the hold stage | 0.45 | 0.42 | 0.32 |
| Total, against the 3.0 ns limit | 2.6 | 1.74 | 2.21 |

The far-bit mismatch at the same points takes 1.63 ns (ss_cold) and 2.14 ns (sf, 85 C), of which the KP fall and the MISMATCH inverter take 0.92 and 1.61 ns.

The testbench `benches/dmlsa_dload.sp` runs the same match twice, with no load and with 1 fF added on d, and prints the change of the match time as `d_load_ns_per_ff`. It checks that d starts high and ends low in both runs, so a load that missed d would fail it.

| Point (schematic, run folder build/run/dmlsa_a3_dload) | Match time (ns) | With 1 fF on d (ns) | Change (ns/fF) | First cut (ns/fF, lab) |
|---|---|---|---|---|
| ss_cold | 1.76 | 1.90 | 0.137 | 0.29 |
| ss, 1.0 V, 85 C | 1.96 | 2.13 | 0.174 | |
| sf, 1.0 V, -20 C | 1.77 | 1.91 | 0.141 | |
| sf, 1.0 V, 85 C | 2.21 | 2.40 | 0.181 | 0.44 |

The project row `dmlsa_d_load` asks for 0.1 ns/fF and is missed at all four points. With the 1 fF of wire that the drawn d will carry, the worst match moves from 2.21 to about 2.40 ns, inside the 3.0 ns limit.

## Energy

Energy testbench, tt, schematic, with the input pins counted at the macro (run folder build/run/dmlsa_a3_energy). The first cut was rerun in the same testbench from a copy of the netlist at ff3e95e (build/run/dmlsa_basecopy/build/run/base_energy).

| Part | First cut (fJ) | Now (fJ) | Budget (fJ) |
|---|---|---|---|
| ML and SML | 505.2 | 474.3 | 440 |
| DMLSA internal nodes | 349.3 | 281.3 | 240 |
| Pair and sink | 171.2 | 228.0 | 140 |
| MLRST and SEARCH_EN lines, reset devices and control | 340.0 | 289.0 | 190 |
| MM hold stages and MM lines | 19.7 | 19.7 | 60 |
| Sense-amplifier parts together | 1385.4 | 1292.3 | 1070 |
| Whole macro | 2042.3 (7.98 fJ/bit) | 1949.3 (7.61 fJ/bit) | 1612 (6.3 fJ/bit) |

The keeper's removal saved its own 49 fJ and about 12 fJ of KP recharge. The pair and sink part grew by 57 fJ, because the d sink now carries about four times its first-cut current from SEARCH to the decision in every word. A copy with twice that again (MP2 1.2 um, d sink 0.3/1.2 um) gave 0.084 and 0.115 ns/fF on d at ss_cold and at sf, 1.0 V, 85 C, but 316 fJ in the pair and sink part and 2131 fJ for the macro (energy testbench before the input-pin count, build/run/dmlsa_a2_energy), so it was not kept. The control lines still cost most of the reset part. MLRST, MLRSTB, SEN and SENB each carry 12.8 fF of wire, and SEN and SENB toggle in every search.

## Core bench

The core bench places one word (moucam_word) on its own supply, VWORD. Its 16 SL drivers and 16 write drivers are fed through bench inverters from a second supply, and MM drives the five kit gates that MM8 drives in the synthesised encoder (the heaviest input, 15.0 fF by the Liberty pin capacitances) plus 12.8 fF of wire. The read bitlines are held high, as their precharge does in every search cycle.

Cycle 0 writes A5C3 and cycle 1 writes 5A3C, so every write flips its cell, and no node is set by .ic. Cycles 2 to 6 search with the keys below. Each judged search follows one with the opposite result, so MM must move each time.

| Cycle | Key | Result | Judged |
|---|---|---|---|
| 2 | 5A3D | mismatch at bit 0 | decision only (MM starts unknown) |
| 3 | 5A3C | match | yes |
| 4 | DA3C | mismatch at bit 15 | yes |
| 5 | 5A3C | match | yes |
| 6 | 5A3D | mismatch at bit 0 | yes |

| Figure | Meaning |
|---|---|
| search_time_ns | worst of searches 3 to 6, SEARCH_EN at half VDD to MM at half VDD at the encoder input |
| residual_ua | worst word supply current, averaged from 2.0 to 2.2 ns after the decision |
| wrong_decisions | failed checks: a decision or MM crossing not found, MM on the wrong side at 6.0 ns or at the end of the cycle, or the losing side crossing half VDD |
| extra_edges | crossings of SEARCH, SP or MISMATCH between the self-disable and the next reset |
| vk_mv, vd_mv | SML at the far-bit mismatch decision, ML at the first match decision |
| sp_peak_mv | SP's peak in the far-bit mismatch |
| sml_match_peak_mv | SML's highest peak in the two judged full matches, where every match switch is off and SML floats beside the rising ML |
| sp_at_search_en_mv | worst SP at the SEARCH_EN crossing |
| write_errors | cells of bits 4 to 15 that did not hold the complement after cycle 0 and the word after cycle 1 |

A failed measurement leaves a failing value, and a transient that stops early prints failing values for every figure.

## Results

Core bench, schematic, nominal models, run folder build/run/dmlsa_a3_core. No search was decided wrong, no write failed, no extra edge was counted, and SP was below 0.2 mV at every SEARCH_EN crossing.

| Corner | Temp (C) | Search time (ns) | V_K (mV) | V_D (mV) | Residual (uA) | SP peak (mV) |
|---|---|---|---|---|---|---|
| tt, 1.2 V | -20 | 0.91 | 434 | 580 | 0.03 | 35 |
| tt, 1.2 V | 85 | 1.11 | 509 | 652 | 0.06 | 39 |
| ss, 1.0 V | -20 | 1.74 | 278 | 393 | 0.03 | 25 |
| ss, 1.0 V | 85 | 1.94 | 339 | 456 | 0.04 | 27 |
| ff, 1.32 V | -20 | 0.66 | 558 | 715 | 0.05 | 51 |
| ff, 1.32 V | 85 | 0.86 | 643 | 794 | 0.11 | 56 |
| sf, 1.0 V | -20 | 1.76 | 330 | 432 | 0.03 | 29 |
| sf, 1.0 V | 85 | 2.21 | 400 | 506 | 0.07 | 32 |
| fs, 1.0 V | -20 | 1.21 | 290 | 434 | 0.03 | 47 |
| fs, 1.0 V | 85 | 1.32 | 358 | 499 | 0.05 | 40 |

The search time meets the specification's 3.0 ns at all ten points and misses the 2.2 ns stretch by 8 ps at sf, 1.0 V, 85 C. The residual current is at most 0.11 uA a word.

The mismatch row was run in full (core bench, ss, 1.0 V, 50 samples at each end, run folders build/run/dmlsa_a3_mc_cold and build/run/dmlsa_a3_mc_hot). Neither run made a wrong decision. The search time ran from 1.60 to 1.92 ns at -20 C and from 1.77 to 2.19 ns at 85 C, and V_D from 373 to 409 mV and from 438 to 472 mV.

The startup testbench (run folder build/run/dmlsa_a3_startup) counted no error at any of the five corners. In the reset that overlaps SEARCH_EN, SEARCH now peaks at 57 to 94 mV, against 27 to 56 mV with the first cut, because the halved MLRSTB inverter and SENB pull-up raise SENB later. The check allows 10% of VDD, 100 to 132 mV.

## Sizing attempts

| Attempt | Change | Result |
|---|---|---|
| 1 | charge path 0.6/0.13, tail 0.6, KP sink L 1 um, d sink L 4 um, first-cut keeper and hold stage | right at all five corners; residual 1.54 uA at ff_hot; search time 2.50 ns at ss_cold (core, 2026-12-22) |
| 2 | sinks and keeper split into a switch and a long device, d sink 4 um, new hold stage | right at all five corners; race margin 0.15 ns in one of five samples at ss, -20 C (core, 2026-12-22) |
| 3 | d sink 5 um | 3.23 ns with two late matches at sf, 1.0 V, 85 C; three of 50 samples late at ss, 85 C; gap 29 mV at ss_cold (core and margin, 2026-12-22 and 2026-12-23) |
| 4 | keeper removed; MP2 1.2 um and d sink 0.3/1.2 um; MISMATCH inverter PMOS 0.6 um; one shared tail | 1.84 ns worst search time, but 3.74 uA residual after a match at ff, 1.32 V, 85 C (core, lab, variant v_m14) |
| 5 | as 4 with split tails | every row of the core bench met at ten points, worst 2.23 ns (build/run/dmlsa_a2_core); d load 0.084 and 0.115 ns/fF; gap at sf, 1.0 V, 85 C 20.0 mV with sigma 7.1 mV over 12 samples (lab); 2131 fJ a search, pair and sink 316 fJ (build/run/dmlsa_a2_energy) |
| 6 | as 5 with MP2 and the d sink halved, control and reset devices trimmed | the tables above |

Other trials on the core bench (lab, 2026-12-23), none kept:

- MP2 gated by MN1's drain instead of ML, with MP1 as a current limit. MN1 did not leave saturation, the drain never fell low enough to hold MP2 on, and every search was decided as a match.
- A minimum inverter on d driving the d hold device, as regeneration. Driving XMNH from it latched d low through the reset. Driving a bypass of the long sink device from it cut the d-load change by only 0.01 ns/fF, and with no other hold d rose again after the match and SEARCH oscillated (4 extra edges at sf, 85 C).
- The d sink also gated by KP, so that a falling KP starves the match side. With a shared tail it slowed the mismatch side by 0.2 ns.
- A PMOS in parallel with the d sink, to make the sink track the PMOS corner. Its current falls with d, and no size gave a better trade between the race and the gap.
- MN1 at 0.9 um (gap at sf, 85 C +14 mV, race margin halved) and the match switch MS3 at 0.6 um (race margin +0.1 ns, gap at sf, 85 C -3 mV and more SL and ML energy).

## On the drawn core

Once every testbench simulated the extracted core, the sizes of attempt 6 missed the search time hot and lost the far-bit race over the mismatch samples. The drawn core loads the DMLSA's own nodes with wire that the schematic sizing never saw: the first extraction of the redrawn core (attempt 7, build/run/s6_core_tt) gave KP 4.45 fF, SP 4.51 fF, MISMATCH 8.04 fF, SEARCH 4.39 fF and d 1.37 fF of wire, against junctions alone on the schematic. Attempts 7 to 10 were made on the extracted core. Figures are from `signoff sim` on the extracted core unless a row says lab; lab runs are copies of a named run's deck with the extracted netlist edited by hand (a capacitor scaled or a device resized), run in build/run/lab with the same models and seeds.

### Where the time went

Lab copies of the extracted core at sf, 1.0 V, 85 C (attempt 7, 3.35 ns, deck from build/run/s6_core_sf_cold), each with one change, in build/run/lab:

| Change in the copy | Match (ns) | Mismatch (ns) |
|---|---|---|
| none | 3.23 | 3.35 |
| KP's wire capacitors halved | 3.18 | 2.96 |
| SP's halved | 2.99 | 3.31 |
| SEARCH's halved | 3.10 | 3.17 |
| MISMATCH's cut to 30% | 3.08 | 3.06 |
| ML's and SML's halved | 3.04 | 3.06 |
| SP pull-up stack 0.6 um | 2.98 | 3.35 |
| MISMATCH inverter PMOS 1.2 um | 3.23 | 3.18 |
| search NOR PMOS 1.2 um | 3.14 | 3.23 |
| search NOR stack reordered, SENB next to the output | 3.22 | 3.33 |
| MN1 and MP1 0.9 um, with KP halved, SP stack 0.6 and inverter 1.2 um | 2.44 | 2.60 |

KP sets the mismatch decision, and the charge path the match. Halving KP by drawing alone was not possible: gathering the KP devices into one segment took KP from 4.45 to 3.6 to 4.0 fF, since KP still needs a Metal3 jumper between its PMOS and NMOS contacts.

### Attempts on the drawn core

| Attempt | Change | Result |
|---|---|---|
| 7 | attempt 6 redrawn for the split tails | ten points: 3.35 ns with 4 late decisions at sf, 1.0 V, 85 C and 3.21 ns with 4 at ss, 1.0 V, 85 C; the cold corners met (build/run/s6_core_*). Over the mismatch samples at ss, 1.0 V, -20 C, 31 of 50 made wrong decisions (build/run/s6_core_ss_cold; stopped before the 85 C half) |
| 8 | SP stack 0.6 um, MN1 and MP1 0.9 um, MISMATCH inverter 1.2 um, KP devices gathered (KP 3.59 fF) | 2.90 ns with 1 late decision at sf, 1.0 V, 85 C; SP peaked at 441 mV in the far-bit mismatch at fs_cold (build/run/s7_core_*) |
| 9 | as 8, KP sink 0.15/0.65 um and MP3 0.45 um, KP devices in a segment of their own | ten points met, worst 2.86 ns (build/run/s8_core_*); over the mismatch samples 22 of 50 wrong at -20 C, where SP rose to 954 mV in the far-bit race, and 26 of 50 at 85 C, where matches came late; one cold sample gave no operating point (build/run/s8_mc) |
| 10 | as 9, KP sink 0.15/0.45 um, SP stack 0.45 um, hold stage's SP inverter NMOS, set and clear devices and output NMOS doubled | the tables below |

Lab trials on the worst samples of attempt 9 (build/run/lab), none kept alone:

- The SP stack back at 0.3 um won the race in every sample tried, but the match at sf, 1.0 V, 85 C took 2.97 ns with 2 late decisions.
- MN1 and MP1 back at 0.6 um won the race in all but one sample tried (516 mV), but the match at sf, 1.0 V, 85 C took 3.23 ns.
- A longer d sink (1.4 to 2.0 um) raised V_D by 5 to 21 mV and lowered SP's peak, but slowed the match to 3.0 ns or more at sf, 1.0 V, 85 C and in hot samples, where ML's ceiling is lowest.
- A 1.8 um MISMATCH inverter PMOS lowered SP's peak by 6 to 18 mV.
- The KP sink at 0.15/0.4 um won every sample tried, but leaves MP3 only 1.14 times the sink at fs_cold; 0.45 um was kept at 1.21.
- The hold stage's devices doubled gave 0.12 ns on the match at sf, 1.0 V, 85 C and changed nothing in the race, since SP's level, not MM, decides it.

With the attempt 10 sizes, the lab copies of all 100 samples of attempt 9 made no wrong decision, with SP peaking at 492 mV in the worst cold sample and the worst hot search at 2.87 ns (build/run/lab/mc_F), both close to their limits.

### Conditions on the drawn core

Condition 1, lab DC decks (build/run/lab/c1): MP3 with SML at 0 V and the tail on, against the KP sink with SEARCH high, KP held at the MISMATCH inverter's trip.

| Corner | fs, -20 C | fs, 85 C | ss, -20 C | ss, 85 C | sf, -20 C | tt | ff, 1.32 V, 85 C |
|---|---|---|---|---|---|---|---|
| Inverter trip (V) | 0.50 | 0.51 | 0.53 | 0.55 | 0.57 | 0.66 | 0.75 |
| MP3 / KP sink | 1.21 | 1.50 | 1.60 | 1.90 | 2.07 | 1.78 | 2.15 |

Condition 2 is shown by sp_peak_mv, SP's peak in the far-bit mismatch, and condition 3 by the margin testbench (rows dmlsa_gap_*), both below.

### Results of attempt 10

Core testbench on the extracted third drawing, nominal models (build/run/s9_core_tt, _ss_cold, _sf_cold, _fs_cold and _ff_hot). No search was decided wrong and no extra edge was counted at any point.

| Corner | Temp (C) | Search time (ns) | V_K (mV) | V_D (mV) | Residual (uA) | SP peak (mV) | SML peak in the full match (mV) |
|---|---|---|---|---|---|---|---|
| tt, 1.2 V | -20 | 1.21 | 447 | 615 | 0.03 | 112 | 51 |
| tt, 1.2 V | 85 | 1.43 | 508 | 684 | 0.06 | 48 | 57 |
| ss, 1.0 V | -20 | 2.43 | 300 | 417 | 0.04 | 170 | 19 |
| ss, 1.0 V | 85 | 2.65 | 350 | 481 | 0.06 | 120 | 21 |
| ff, 1.32 V | -20 | 0.83 | 560 | 753 | 0.04 | 66 | 294 |
| ff, 1.32 V | 85 | 1.03 | 628 | 826 | 0.12 | 37 | 285 |
| sf, 1.0 V | -20 | 2.24 | 336 | 452 | 0.04 | 97 | 20 |
| sf, 1.0 V | 85 | 2.69 | 394 | 523 | 0.08 | 31 | 23 |
| fs, 1.0 V | -20 | 1.68 | 319 | 468 | 0.04 | 165 | 20 |
| fs, 1.0 V | 85 | 1.80 | 374 | 533 | 0.07 | 107 | 23 |

The search time meets 3.0 ns at all ten points, worst 2.69 ns at sf, 1.0 V, 85 C, and misses the 2.2 ns stretch at the four slow points.

The mismatch row (core testbench, ss, 1.0 V, 50 samples at each end, build/run/s9_mc):

| Temp (C) | Samples with a wrong decision | Search time (ns) | Worst SP peak, far-bit mismatch (mV) | V_D (mV) |
|---|---|---|---|---|
| -20 | 0 of 50 | 2.18 to 2.74 | 456 | 398 to 436 |
| 85 | 1 of 50 (sample 41) | 2.39 to 3.02 | 310 | 463 to 499 |

Sample 41 at 85 C decides its matches 2.60 ns after SEARCH_EN and settles MM at 3.02 ns, past the 6.0 ns point of the cycle, so each of its two judged matches counts. It is the sample named in the design review's finding 23: its ML ceiling lies closest to V_D, so ML creeps up to the match trip. The cold run is won with 44 mV of SP's 500 mV limit to spare.

Condition 3 and the d load on the extracted core, sign-off run of `signoff/moucam.toml` (build/run/s9_signoff, 50 samples a point for the gap):

| Point | Mean gap (mV) | Sigma (mV) | Mean / sigma | Match time (ns) | With 1 fF on d (ns) | Change (ns/fF) |
|---|---|---|---|---|---|---|
| ss, 1.0 V, -20 C | 24.3 | 4.2 | 5.8 | 2.46 | 2.59 | 0.133 |
| ss, 1.0 V, 85 C | 17.2 | 4.2 | 4.1 | 2.67 | 2.83 | 0.163 |
| sf, 1.0 V, -20 C | 23.5 | 5.3 | 4.4 | 2.25 | 2.39 | 0.131 |
| sf, 1.0 V, 85 C | 11.4 | 6.0 | 1.9 | 2.70 | 2.87 | 0.167 |

Every mean gap is above 0 mV, and the goal of 4 sigma is missed at sf, 1.0 V, 85 C only. The d-load row misses 0.1 ns/fF at all four points, as on the schematic.

## What is not met on the drawn core

In build/run/s9_mc the mismatch row missed by one sample of 100, and the two ways of winning it pull against each other. The hot match needs ML's ceiling well above V_D, and every step that lowers V_D or speeds ML (a stronger d sink, a wider MN1, a faster SP pull-up) raises SP in the cold far-bit race, which had 44 mV to spare in that run and 17 mV in the later sign-off run build/run/b16_signoff (note on the cold far-bit race). The d sink's current falls as it warms, so V_D rises by about 65 mV from -20 C to 85 C at ss, while the ceiling rises less. A sink whose current holds or rises with temperature, for example a long device biased near its zero-temperature-coefficient point from a reference at the array edge, would widen the hot gap without touching the cold race, but it needs a bias line, which the core's port list does not have.

Search energy is 2865 fJ a search on the extracted core (energy testbench, tt, build/run/s9_energy), against 1792 fJ. The words take 1743 fJ, the SL drivers 544 fJ, the search control and its lines 356 fJ and the encoder's clock 222 fJ. Most of the rise over the schematic is wire that toggles in every word: MISMATCH (8.4 fF, up in fifteen of sixteen words), SEARCH (4.5 fF), KP (3.8 fF), SEN (3.3 fF) and the sense amplifier's share of ML and SML (14 fF at about 0.45 V). MISMATCH alone costs about 170 fJ a search, because it reaches from the hold stage at one end of the sense amplifier to MP1 at the other.

## What was not met on the schematic

Condition 3 at sf, 1.0 V, 85 C (3.1 sigma) and the d-load row (0.137 to 0.181 ns/fF) are left at these figures after attempts 4 to 6. Both come from the same cause. V_D is set by a PMOS current (MP2) against an NMOS sink, and the ML ceiling by an NMOS (MN1). At sf the PMOS is fast and the NMOS slow, so V_D sits highest against the lowest ceiling, and the same trip level sits lowest at fs, where the far-bit race is tightest (0.20 ns). Every size that lowers V_D at sf, whether a stronger d sink, a wider MN1 or a narrower MP2, takes race margin at fs_cold and tt, and every step that widens the race, a stronger KP sink or a narrower KP-side tail, fails condition 1 at fs_cold. The d load falls only with more current in the d sink, which flows from SEARCH to the decision in every word. Attempt 5 doubled it and reached 0.115 ns/fF at sf, 1.0 V, 85 C, still above the target, for 86 fJ a search more in the pair and sink part (316 fJ in build/run/dmlsa_a2_energy against 230 fJ in a lab copy of the same testbench on the final netlist, both before the input-pin count), which the energy row cannot spare. A match side whose trip tracks the PMOS corner, for example sinks mirrored from a PMOS reference at the array edge, would remove the conflict but needs a bias line, which the core's fixed port list has no room for.
