# DMLSA sizing and the core bench

The DMLSA decides a search on two trip levels. The mismatch side trips when SML has risen far enough to cut MP3 below the KP sink, and the match side trips when ML has cut MP2 below the d sink. Both are ratios of a PMOS current to an NMOS sink, so the sf_cold and fs_cold corners bracket them, and ss_cold and sf_cold have the lowest ML ceiling. This note gives the sizes that came out of the three sizing conditions, the core bench that checks them, and the one condition that is still not met.

## Sizes

The topology is unchanged. Two kinds of device were split in two, and the hold stage was rebuilt.

| Device | Size (um) | Why |
|---|---|---|
| MP1, MN1 | 0.6/0.13 | ML reaches the trip levels within the budget; 1.2 um makes ML outrun SML through one match switch and loses the far-bit race |
| MP4 (tail) | 0.6/0.13 | a switch, not a current source; a starved tail steers current to the lower of ML and SML and decides a far-bit mismatch as a match |
| MP2, MP3 | 0.3/0.13 | MP3 carries 1.47 times the KP sink at fs_cold |
| KP sink | 0.15/0.13 switch on SEARCH, then 0.15/1 on VDD | condition 1; longer costs a quarter or more of the race margin |
| d sink | 0.15/0.13 switch on SEARCH, then 0.15/5 on VDD | slows the match side for condition 2 |
| KP keeper | 0.15/0.13 switch on MISMATCH, then 0.15/6 on VSS at the KP end | sets the residual current after a match |
| MISMATCH inverter | 0.3 PMOS, 0.15 NMOS | trips at 0.45 V at fs_cold, 0.33 V below KP at rest |
| MN3 and its foot | 0.3/0.13 each, in series, foot gated by SEN | as strong as one minimum device; the latch opens while SEN is low, so the reset never fights it |

Each sink used to be one long device gated by SEARCH. Splitting off a minimum switch keeps about 10 fF of long-channel gate off the SEARCH node, which cut the search time at ss_cold by about 0.35 ns.

After a match, the keeper current has a path through MP3, the shared tail node and MP2 into d, which XMNH holds low. The keeper current is therefore the word's residual current. The first-cut keeper (0.15/1 um) gave 1.54 uA at ff_hot. The long device now limits it, and it sits at the KP end so that it empties into KP, not the supply, when the switch opens on a mismatch.

The hold stage sets its storage node qb with one NMOS on MISMATCH and clears it with one PMOS driven from an inverted SP, against a weak feedback inverter. MM is a single 1.6/0.8 um inverter from qb. The first-cut SR latch of two NOR gates needed 0.61 ns from SP to MM at ss_cold with the encoder load, and the new stage needs 0.47 ns (0.37 ns from MISMATCH). The nodes held and qb keep their names and polarity (held low and qb high for MM low).

## The three conditions

Figures below are from the schematic on nominal models, run on 2026-12-22.

Condition 1 was checked by a DC analysis of the tail, pair, sinks, keeper and MISMATCH inverter alone, with ML and SML at 0 V. The ratio is MP3's current into KP, with KP held at the inverter's trip point, over the KP sink current. KP at rest is the free DC level of KP, which must stay above the trip point.

| Corner | MP3 / KP sink | KP at rest (V) | Inverter trip (V) |
|---|---|---|---|
| fs_cold | 1.47 | 0.78 | 0.45 |
| ss_cold | 1.88 | 0.86 | 0.50 |
| tt | 2.45 | 1.04 | 0.58 |
| sf_cold | 2.58 | 0.89 | 0.53 |
| ff_hot | 3.42 | 1.17 | 0.62 |

The first cut had 0.98 at fs_cold, so it failed condition 1 even on DC. A ratio near 2 at fs_cold was tried (a 1.5 um KP sink or a 0.45 um MP3), but it raises the mismatch trip level so far that the far-bit mismatch nearly loses the race (SP peaks at 0.25 to 0.30 V at ss_cold), so 1.47 is kept.

Condition 2 was checked on a copy of each core bench deck in which MISMATCH no longer reaches the SP gate, the SEARCH gate or MP1. In the far-bit mismatch of that copy, SP crosses half VDD at the time it would have reached the MM stage had the mismatch side not acted. The margin is that time less the time MISMATCH crosses half VDD in the unmodified deck.

| Corner | MISMATCH (ns after SEARCH_EN) | SP in the copy (ns) | Margin (ns) | SP peak in the bench (mV) |
|---|---|---|---|---|
| tt | 0.98 | 1.75 | 0.77 | 43 |
| ss_cold | 1.57 | 2.31 | 0.74 | 30 |
| ff_hot | 0.95 | 2.20 | 1.25 | 61 |
| sf_cold | 1.73 | 3.17 | 1.45 | 36 |
| fs_cold | 1.04 | 1.53 | 0.49 | 28 |

Condition 3 is not met. The ceiling was taken on a copy of the deck with the self-disable removed, as ML 3 ns after SEARCH_EN in the full match.

| Corner | V_D (mV) | ML at 3 ns (mV) | Difference (mV) | ML slope at V_D, of its peak |
|---|---|---|---|---|
| ss_cold | 412 | 449 | 36 | 4% |
| sf_cold | 454 | 478 | 23 | 2% |

The match decision therefore waits on the slow final approach of ML. The mismatch side is the cause. At 1.0 V and -20 C the PMOS threshold is near 0.48 V, so MP3 works in moderate inversion, where its current falls only about 30% over 130 mV of SML. KP must also fall from about 0.85 V to below 0.4 V before the MISMATCH inverter's PMOS conducts at all. The mismatch decision thus lands at SML near 0.30 V at ss_cold, against a DC trip level of 0.16 V, and the match side has to trip above that to keep the race. A 3 um d sink lowers V_D by only 10 mV and halves the race margin, and a 2 um one lowers it by about 30 mV and loses the race at ss_cold. A current-limited tail, a wider MISMATCH inverter and stronger sinks with a wider pair were tried and did not help. A wider match switch in the cell (MS3) would let SML follow ML more closely and is the next thing to try.

The trials named in the last two paragraphs were run on a reduced analysis deck (the same word and DMLSA, with its data set by .ic), not on the core bench.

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
| sp_at_search_en_mv | worst SP at the SEARCH_EN crossing |
| write_errors | cells of bits 4 to 15 that did not hold the complement after cycle 0 and the word after cycle 1 |

A failed measurement leaves a failing value, and a transient that stops early prints failing values for every figure. Both were tried on the tt deck (MM renamed, and the transient cut at 40 ns).

## Results

Core bench, schematic, nominal models, 2026-12-22, on the final DMLSA with the SEN-gated latch foot (see the note on the KP reset crowbar). No search was decided wrong, no write failed, and SP was at 0 mV at every SEARCH_EN crossing. The CPU time is ngspice's analysis time of one run with other runs sharing the machine.

| Corner | Search time (ns) | vk (mV) | vd (mV) | Residual (uA) | Extra edges | SP peak (mV) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 1.31 | 502 | 649 | 0.32 | 0 | 38 | 41 |
| ss_cold | 2.14 | 302 | 412 | 0.15 | 0 | 28 | 38 |
| ff_hot | 1.38 | 687 | 854 | 0.49 | 0 | 65 | 42 |
| sf_cold | 2.29 | 351 | 454 | 0.29 | 0 | 35 | 37 |
| fs_cold | 1.47 | 325 | 461 | 0.15 | 0 | 27 | 36 |

The search time meets the specification's 3.0 ns limit at every corner but misses the 2.2 ns stretch at sf_cold. The residual current is at most 0.49 uA a word, against the 2 uA limit. Before the latch foot was added, the same bench gave search times 0.01 to 0.03 ns shorter and the same decisions.

Five mismatch samples were run at ss, 1.0 V, at each temperature end (core, schematic, 2026-12-22, before the latch foot). All ten made no wrong decision. At -20 C the search time was 1.99 to 2.21 ns, SP peaked at 28 to 75 mV, and the race margin, taken as above, was 0.40 to 0.95 ns. At 85 C the search time was 2.30 to 2.64 ns, SP peaked at 33 to 36 mV, and the margin was 0.73 to 1.47 ns. The full 50-sample run is in the note on late match decisions in the hot mismatch samples.

## Sizing attempts

| Attempt | Change | Result (core bench, schematic, 2026-12-22) |
|---|---|---|
| 1 | charge path 0.6/0.13, tail 0.6, KP sink L 1 um, d sink L 4 um, first-cut keeper and hold stage | right at all five corners; residual 1.54 uA at ff_hot; search time 2.50 ns at ss_cold; MP3 / KP sink 0.98 at fs_cold; V_D 393 mV at ss_cold and 430 mV at sf_cold |
| 2 | sinks and keeper split into a switch and a long device, d sink 4 um, new hold stage | right at all five corners; residual 0.51 uA; search time 2.00 ns at sf_cold; race margin 0.15 ns in one of five samples at ss, -20 C, with SP peaking at 218 mV |
| 3 | d sink 5 um | as in the tables above; condition 3 still fails at ss_cold and sf_cold |

The bench of attempt 1 drove every SD and D bit from its own inverter and loaded each read bitline with the read sense. Those were later shared and replaced by holding inverters, which cut the CPU time at tt from 52 s to 38 s and left the tt figures of attempt 2 unchanged.

## Not run

The startup bench, the energy bench and the macro bench were not run with the new DMLSA and hold stage. The energy budget line for the pair and sink current assumed about 12 uA a word, and the sinks now draw about 18 uA at tt, so the energy bench must recount it.
