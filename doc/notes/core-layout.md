# Drawn core

The drawn core, `moucam_core`, holds the DMLSA, its match-line reset, the MISMATCH hold stage and bits 0 to 3 of one word. `make layout` draws it with the Magic script `layout/moucam_core.tcl`, which places the kit's sg13_lv_nmos and sg13_lv_pmos generators at the sizes in the cell netlists of `cells/` and wires them from two tables in the script. The GDS and the Magic views go to `build/layout/` and are never committed. The picture below is made by `make picture`.

![Drawn core](../moucam_core.png)

## Size and pitch

The core and its cell are drawn at one word pitch, so that words can later stack into the array.

| Part | Width (um) | Height (um) |
|---|---|---|
| Cell (`moucam_cell`, placed four times without mirroring) | 8.225 | 7.40 |
| Sense amplifier, reset and hold stage | 45.34 | 7.40 |
| Core | 78.24 | 7.40 |

The pitch is 16 Metal2 tracks at 0.42 um, the first and last 0.55 um from the rail centres. The cell alone fits 15 tracks (6.98 um), but the sense amplifier takes SENB, SEN and MLRSTB from their Metal3 columns to PMOS gates on a 16th track above its PMOS row, so the word pitch is 7.40 um (`make layout` with 15 tracks stops at that track). The rails are centred on the pitch boundary, so a neighbouring word shares them when it is mirrored. The sense amplifier fits the same pitch, but its nets then share the five free tracks of the channel between its rows over its whole 45.3 um, and this is what loads its internal nodes (see below).

## How the script draws

Each region (the cell, and the sense amplifier with its reset and hold stage) is a row of PMOS above a row of NMOS on a shared pair of rails, each rail on a tap stripe. The row tables list the transistors from left to right by their netlist names. A group in braces shares a diffusion, and `|` aligns the rows. The script takes every W and L from the netlists, folds a transistor wider than the table's limit into equal fingers, appends any transistor that the table leaves out and skips a name that the netlist has lost, so you redraw a changed size with `make layout` and no edit.

Every terminal reaches its net by a vertical Metal1 stub, or by poly for a gate, to the nearest track of its net in the track table. The track table is keyed by net names. Nets whose spans do not overlap share a track, and the script fails with a listing of the track when two nets overlap. It also fails when a track lies outside the word pitch or two Metal3 columns come closer than their pitch. A gate whose stub would run beside its own drain or source stub is contacted on a slot beside the transistor, and an NMOS group is shifted right until none of its stubs comes near a PMOS stub of another net. The word lines ML, SML, WL and RWL run on Metal2, with a VSS track between ML and SML over the whole word. SL, SLB, BL, BLB and RBL run on Metal3 over each cell, and SEN, SENB, MLRST, MLRSTB and MM on Metal3 columns in the sense amplifier. At the end the script runs Magic's own rules and fails on any error.

If you add or remove a transistor, add or remove its name in a row table, and give any new net a track.

## Matching

| Rule | How it is drawn |
|---|---|
| MP2 and MP3 | one group with the tail diffusion shared between them, gates parallel and mirrored about the tail, and a poly dummy gate tied to VDD at each outer end |
| KP and d sinks | XMN2 with XMN2L and XMND with XMNDL each drawn as one chain sharing its middle diffusion, next to each other in the NMOS row, both with the long device at the VSS end on the left and the switch at the drain end on the right |
| Match switches | the cell is one subcell placed by translation only, so every MS3 has the same orientation |

Node d is not on short local Metal1. It runs on a 6.6 um Metal2 piece between SML and MISMATCH, and this is listed in `signoff/pending`.

## Labels

Every port is labelled on its metal in the top cell, and so are kp, sp, mismatch, xsense_search, xhold_held, xhold_qb and xb0_q to xb3_qb. signoff names the extracted nets after the schematic, with `/` turned into `_`, so the extracted core has nets such as xsense_search and xb0_q. signoff renames a bench's probe xcore.xb0.q to xcore.xb0_q only when the path starts at the drawn cell's instance. Every bench places the core inside moucam_word, so probes such as v(xw.xcore.xsense.search) and the `.ic` on xmacro.xw0.xcore.xb0.q keep their dots and find no node. These runs show it at tt:

| Run | Deck | Result |
|---|---|---|
| build/run/layout_signoff | core testbench | no value: no vector v(xw.xcore.xsense.search) |
| build/run/layout_startup_nested | startup testbench | no vector v(xw.xcore.xb0.q) |
| build/run/layout_startup_flat | startup testbench with xb0_q to xb3_q and xsense_search | errors = 0 |
| build/run/layout_ic_nested | `.ic` on xw.xcore.xb0.q, qb and xhold.held, qb | `.ic` syntax error |
| build/run/layout_ic_flat | the same `.ic` on xb0_q, xb0_qb, xhold_held, xhold_qb | q 0.02 uV, qb 1.2 V, held 0.002 uV at 0.1 ns |

The probes that name a net of moucam_core itself (kp, sp, mismatch) resolve unchanged.

## Extracted wires

`make extract` extracts the core, and the cell alone, with capacitance only and prints the wire loads. The cell alone gives ML and SML, because in the core the sense amplifier's part of those lines cannot be told apart. In the cell alone the VSS shield is a net of its own, and its share is counted as wire to ground. These figures are from the run in build/run/layout_extract.

| Net | Wire per bit (fF) | Estimate before layout (fF) |
|---|---|---|
| ML | 3.11 | 1.0 |
| SML | 3.28 | 1.0 |
| ML to SML | 0.227 | |
| SL | 2.37 | 0.8 a word |
| SLB | 1.77 | 0.8 a word |
| BL | 1.87 | 0.8 a word |
| BLB | 1.30 | 0.8 a word |
| RBL | 1.86 | 0.8 a word |

About 1.75 fF of ML and of SML per bit is to the VSS shield. Over the whole core ML carries 15.53 fF and SML 14.98 fF of wire, with 1.06 fF between them.

The sense amplifier's own nodes carry far more wire than the sizing assumed.

| Node | Wire (fF) |
|---|---|
| d | 4.43 (against about 1.2 fF in all that the match path was sized for) |
| SP | 18.52 |
| MISMATCH | 17.81 |
| KP | 9.62 |
| SEARCH | 7.89 |

## Core testbench on the extracted core

Because of the probe names above, the row core_function gives no value in `signoff run signoff/moucam_core.toml`. A copy of the core testbench with the one probe renamed to xsense_search was run on the extracted core (build/run/layout_standin) and on the schematic (build/run/layout_standin_sch), both with bits 4 to 15 still at the schematic's 1 fF a bit.

| Corner | Search time, extracted (ns) | Wrong decisions, extracted | Residual (uA) | Extra edges | Search time, schematic (ns) |
|---|---|---|---|---|---|
| tt | 3.43 | 2 | 0.48 | 0 | 1.21 |
| ss_cold | 6.03 | 4 | 0.94 | 0 | 1.98 |
| ff_hot | 3.16 | 2 | 0.60 | 0 | 1.28 |
| sf_cold | 5.82 | 5 | no value (the match decides too late for its window) | 0 | 2.12 |
| fs_cold | 4.21 | 4 | 0.51 | 0 | 1.38 |

The self-disable holds, but every match and most mismatches decide late, so core_function is not met. To find the cause, capacitors were added to the schematic core at sf_cold (build/run/layout_sens_*). ML and SML at 15 and 17 fF, near their extracted core values, add 0.48 ns. On top of that, each fF on d adds 0.29 ns to a match, each fF on SP 0.07 ns and each fF on KP 0.12 ns to a mismatch, and MISMATCH and SEARCH about 0.045 ns each. Node d and SP account for most of the loss. Shorter spans in the sense amplifier can reduce these loads, but the margin of the schematic (about 0.7 ns at sf_cold) is smaller than any two-row layout of this netlist is likely to keep, so the match path and the SP stage must be sized for the extracted loads.

## Failures met while drawing

| Failure | Cause | Fix |
|---|---|---|
| Tcl errors left Magic exiting with status 0 | Magic reports a script error and goes on | the build runs inside one `catch` that exits with 1 |
| every transistor drawn at x = 0 | unpacking a device's entry overwrote its placed x | the placed x is taken after the entry is unpacked |
| poly spacing at gate pads near the rails of the other row, and notches between pads and bars | pads on the track next to a row met that row's gate bars | bars sit at one depth for a whole row, rows keep clear of the outer gate tracks, and slot risers are as wide as their pads |
| vias and pads of one net too close | two terminals of the same net reached one track 0.2 um apart | the second joins the first by a Metal1 or poly bridge |
| Metal1 shorts between the rows in the shared channel | PMOS and NMOS stubs of different nets met at the same x | NMOS groups are shifted right until clear of the PMOS stubs |
| LVS: s1, s2, kl and p1 joined to VDD | the VDD tie from the top rail ran through PMOS contacts that have no track | the clearance check counts every contact |
| Metal2 spacing across the sense amplifier's edge to bit 0 | pieces ended closer than half a space to a region's edge | 0.15 um Metal1 margin at region edges |
| Metal2 minimum area after snapping | 0.72 um pieces came out 5 nm short | minimum piece 0.74 um |
| BL shorted to RBL in LVS | a changed track moved BL's column onto RBL's | the script checks the Metal3 column pitch, and RBL's column is offset |
| core_function judged on the schematic | listing the helper blocks without layouts keeps a row off the extracted core | moucam_cell, moucam_ctrl, moucam_sldrv and moucam_wrdrv are included as SPICE |

## Sign-off

`signoff run signoff/moucam_core.toml` (build/run/layout_signoff) passes drc (the kit's KLayout deck on one thread), lvs (netgen), pex, lock and faults, and gives no value for core_function, so the run ends SIGNOFF OPEN with that row on the open list in `signoff/pending`. The planted fault `tests/faults/tie_via_left_out.patch` leaves out the vias of the rail ties, and LVS then finds VDD missing two NMOS gates and VSS one PMOS gate. Antenna and density rules are not run.
