# Drawn core

The drawn core, `moucam_core`, holds the DMLSA, its match-line reset, the MISMATCH hold stage and bits 0 to 3 of one word. `make layout` draws it with the Magic script `layout/moucam_core.tcl`, which places the kit's sg13_lv_nmos and sg13_lv_pmos generators at the sizes in the cell netlists of `cells/` and wires them from two tables in the script. The GDS and the Magic views go to `build/layout/` and are never committed. The picture below is made by `make picture`.

![Drawn core](../moucam_core.png)

This is the second drawing of the core. It replaces a first drawing that was about three times larger, and whose wires loaded the word lines and the sense amplifier's nodes far beyond the budget. The first drawing's figures are kept below for comparison.

## Size and pitch

The core and its cell are drawn at one word pitch, so that words can later stack into the array. The rails are centred on the pitch boundary, so a mirrored neighbour shares them.

| Part | Width (um) | Height (um) | First drawing (um) |
|---|---|---|---|
| Cell (`moucam_cell`, placed four times without mirroring) | 4.32 | 4.94 | 8.225 by 7.40 |
| Sense amplifier, reset and hold stage | 27.60 | 4.94 | 45.34 by 7.40 |
| Core | 44.88 | 4.94 | 78.24 by 7.40 |

The sign-off run build/run/layout2_signoff gives an area of 249.75 um², against 624.83 um² for the first drawing (build/run/layout_signoff). The pitch is set by the cell, whose three device rows and Metal2 tracks fit 4.94 um between rail centres. The sense amplifier is drawn to the same pitch.

## How the script draws

Each region is drawn from a table. The cell has three device rows: the read stack and match switch (NMOS, y = 1.54 um), the access and storage devices with the XOR's NMOS (y = 2.80 um) and the storage and XOR PMOS (y = 4.06 um). The sense amplifier, reset and hold stage has a PMOS row (y = 4.29 um) over an NMOS row (y = 0.89 um). Every region sits on a VSS rail at y = 0 and a VDD rail at the pitch, each on its tap stripe.

A row table lists chains from left to right by their netlist names. The devices of a chain in braces share a diffusion between neighbours, and the script turns each device so that it shares a contact with the next. A number gives the x where the next chain starts, `|` starts the following chains of every row at one x, `dummy` adds a poly dummy gate beside the chain's end, and a leading `-` asks for the first device's drain on the right. The script takes every W and L from the netlists and folds a transistor wider than the table's limit into equal fingers. It fails when the table leaves out a transistor of the netlist or names one that the netlist lacks, so you redraw a changed size with `make layout` and no edit. Each transistor is made once by the kit's generator and flattened in place, so that a contact shared by two widths merges into one.

A contact whose net is the nearby rail is strapped to it. Every other terminal reaches the nearest track of its net in the track table, a contact by a Metal1 stub and via, a gate by a poly riser, a pad and a via. The pin table of a region gives a terminal its own track, a pad offset or width, or the direction of its via landing, and `none` leaves the terminal to the region's wire list, where the bars, straps and ties that need exact shapes are drawn. Metal2 pieces are made from the vias on each track. The track table is keyed by net names, and nets whose spans do not overlap share a track. The script fails when two pieces of different nets come closer than a track pitch, when a track lies outside the pitch, when two Metal3 columns come too close, and when Metal1 or poly of two nets come within 0.18 um. At the end it runs Magic's own rules and fails on any error.

The word's lines ML, SML, WL and RWL run on Metal2 across the cell. SL, SLB, BL, BLB and RBL run on Metal3 columns over each cell, and SEN, SENB, MLRST, MLRSTB and MM on Metal3 columns in the sense amplifier. A short Metal3 jumper joins two tracks of one net where a net changes track.

The cell's tracks are:

| Track y (um) | Nets |
|---|---|
| 0.45 | SML |
| 1.08 | RWL |
| 1.54 | RBL (from the read stack to its column) |
| 2.17 | ML |
| 2.80 | BLB, BL and SL, each from its contact to its column |
| 3.23 | WL |
| 3.64 | SLB |
| 4.06 | SLB |
| 4.47 | SL |

ML and SML are 1.72 um apart with RWL between them. The plan names a VSS track for this place. RWL serves as the static line instead, because it is held low through every search and is only raised in a read, and its coupling to ML and SML is counted in the figures below. The cross-coupled pair is joined on Metal1 and poly in the gap between the NMOS and PMOS rows, and the XOR's transmission gates take their q and qb gates from the pair's own poly above the PMOS row.

If you add or remove a transistor, add or remove its name in a row table, and give any new net a track.

## Sense amplifier order

The sense amplifier's devices are ordered by their connections, so that most nets stay within one part of the region and the nets that cross it run on tracks spaced two pitches apart. From the left there are the hold stage, the search NOR with its gates on P-to-N poly bars, the latch inverter and the keeper, the KP and d sinks under the keeper's long device, the differential pair, the d devices with the SP NOR, the search inverter with MP4, and the charge and reset devices next to bit 0. ML and SML therefore start at the pair and run only over the last 9 um of the region. In the span of the match lines the long nets are SML (0.45 um), SEARCH (1.34 um), ML (2.17 um), MISMATCH (3.01 um) and SP (3.85 um).

Node d stays on local Metal1 and poly. The SP2 and SP4 gates form its riser between the rows, with short Metal1 out to MPR and MP2 above and to the MND and MNH drains below. The riser spans the 3.4 um between the rows, so d still carries 1.59 fF of wire, and this is listed in `signoff/pending`.

## Matching

| Rule | How it is drawn |
|---|---|
| MP2 and MP3 | one chain with the tail diffusion shared between them, and a poly dummy gate at each outer end tied to the gate beside it, so ML and SML each carry one dummy |
| KP and d sinks | XMN2L with XMN2 and XMNDL with XMND as two neighbouring chains in the NMOS row, both with the long device at the VSS end on the left and the switch on the right |
| Match switches | the cell is one subcell placed by translation only, so every MS3 has the same orientation |

## Labels

Every port is labelled on its metal in the top cell, and so are kp, sp, mismatch, xsense_search, xhold_held, xhold_qb and xb0_q to xb3_qb. signoff names the extracted nets after the schematic, with `/` turned into `_`, so the extracted core has nets such as xsense_search and xb0_q. signoff renames a bench's probe xcore.xb0.q to xcore.xb0_q only when the path starts at the drawn cell's instance. Every bench places the core inside moucam_word, so probes such as v(xw.xcore.xsense.search) and the `.ic` on xmacro.xw0.xcore.xb0.q keep their dots and find no node. These runs, made on the first drawing, show it at tt:

| Run | Deck | Result |
|---|---|---|
| build/run/layout_signoff | core testbench | no value: no vector v(xw.xcore.xsense.search) |
| build/run/layout_startup_nested | startup testbench | no vector v(xw.xcore.xb0.q) |
| build/run/layout_startup_flat | startup testbench with xb0_q to xb3_q and xsense_search | errors = 0 |
| build/run/layout_ic_nested | `.ic` on xw.xcore.xb0.q, qb and xhold.held, qb | `.ic` syntax error |
| build/run/layout_ic_flat | the same `.ic` on xb0_q, xb0_qb, xhold_held, xhold_qb | q 0.02 uV, qb 1.2 V, held 0.002 uV at 0.1 ns |

The probes that name a net of moucam_core itself (kp, sp, mismatch) resolve unchanged. The second drawing keeps the same labels, and build/run/layout2_signoff shows the same missing vector.

## Extracted wires

`make extract` extracts the core, and the cell alone, with capacitance only and prints the wire loads. The column lines are the mean over the four drawn cells. ML and SML per bit come from the cell alone, because in the core the sense amplifier's part of those lines cannot be told apart. These figures are from build/run/layout2_extract, and the first drawing's from build/run/layout_extract.

| Net | Wire (fF) | First drawing (fF) | Budget before layout (fF) |
|---|---|---|---|
| ML, per bit | 1.10 | 3.11 | 1.0 |
| SML, per bit | 1.07 | 3.28 | 1.0 |
| ML to SML, per bit | 0.044 | 0.227 | |
| SL, per word | 1.65 (spread 0.23 over the four bits) | 2.37 | 0.8 |
| SLB, per word | 1.57 | 1.77 | 0.8 |
| BL, per word | 1.35 | 1.87 | 0.8 |
| BLB, per word | 1.27 (spread 0.25) | 1.30 | 0.8 |
| RBL, per word | 1.47 | 1.86 | 0.8 |

Over the whole core ML carries 7.04 fF and SML 6.59 fF of wire, with 0.286 fF between them (first drawing 15.53, 14.98 and 1.06 fF). Five Metal3 columns share each 4.32 um cell, so each column line couples to its two neighbours, and SL and SLB change track once inside the cell. This holds the column lines above 1.2 fF a word.

The sense amplifier's own nodes carry less wire than in the first drawing, but still more than the sizing assumed.

| Node | Wire (fF) | First drawing (fF) |
|---|---|---|
| d | 1.59 (against about 1.2 fF in all that the match path was sized for) | 4.43 |
| SP | 8.31 | 18.52 |
| MISMATCH | 8.28 | 17.81 |
| KP | 3.85 | 9.62 |
| SEARCH | 5.43 | 7.89 |
| SEN | 3.74 | |

MISMATCH and SP each reach every part of the region, from the hold stage on the left to the charge device and the SP reset next to bit 0, so each runs about 23 um. SEN joins MN3F under the keeper to MPR beside the pair, about 10 um, on the SML track's free left part.

## Core testbench on the extracted core

Because of the probe names above, the row core_function gives no value in `signoff run signoff/moucam_core.toml`. A copy of the core testbench with the one probe renamed to xsense_search was run with `signoff sim` on the extracted core at tt and ss_cold (build/run/layout2_bench), and the testbench itself on the schematic (build/run/layout2_bench_sch). In both, bits 4 to 15 stay at the schematic's 1 fF a bit. The first drawing's figures are from build/run/layout_standin.

| Corner | Search time, extracted (ns) | Late or wrong decisions | Residual (uA) | Extra edges | Search time, schematic (ns) | First drawing (ns, decisions) |
|---|---|---|---|---|---|---|
| tt | 2.17 | 0 | 0.27 | 0 | 1.21 | 3.43, 2 |
| ss_cold | 3.78 | 4 | 0.12 | 0 | 1.98 | 6.03, 4 |

At ss_cold MM settles 3.32 ns after SEARCH_EN in a mismatch and 3.78 ns in a match, past the 3.0 ns point of the cycle, so each of the four checked searches counts. The self-disable holds at both corners. ff_hot, sf_cold and fs_cold were not run on this drawing. The DMLSA's sizing for the extracted loads is still open, so these runs are no verdict on its timing.

## Failures met while drawing

| Failure | Cause | Fix |
|---|---|---|
| Tcl errors left Magic exiting with status 0 | Magic reports a script error and goes on | the build runs inside one `catch` that exits with 1 |
| every device offset taken from the wrong cell | `select area` worked on the edit cell, not on the device just loaded | `select top cell` before the contact is selected |
| diffusion and contact errors where devices of two widths share a contact | the contacts of two placed subcells overlapped only in part | each device is flattened in place, so the shared contact merges |
| Metal1 minimum area at pads and stubs | pad height rounded down on the 5 nm grid | the pad's height follows from its width and is rounded up |
| Metal1 notches at vias | a via landing long in y next to a stub long in x | each pin chooses a landing long in x or in y |
| poly to diffusion spacing (Gat.d) | a 0.3 um gate beside a 0.6 um device's diffusion in one chain (SB1 beside MP4) | such devices are drawn as separate chains |
| poly width at a dummy's bridge | the bridge ended inside the dummy's width | the bridge spans the dummy's full width |
| nwell notches between PMOS chains | wells drawn per chain | the nwell runs across the region from y = 3.60 um |
| pads too close to 0.45 to 0.6 um devices | pad tracks chosen by the row alone | a gate only reaches tracks at least half its width plus 0.22 um from its row |
| poly spacing between the reset gates | RML, RSM and RSP each had a pad | RSM's gate joins RML's pad by one poly bar |
| poly notch beside a pad that is offset from its gate | the jog was thinner than the pad and started at the gate's centre | a short jog is as tall as the pad and starts at the riser's outer edge |
| two Metal2 pieces of one net on one track | Tcl's `expr` turned the track 2.80 into 2.8, so the vias went under two names | track lists are built without `expr` |
| LVS: KP in two pieces after the reorder | the track of the PMOS contacts had no join to the NMOS side | a Metal3 jumper joins the two tracks |
| ML and SML side by side in the sense amplifier | SML's pad piece lay next to ML's start, and ML's landing at MN1 next to SML | ML's pad moves right past SML's piece, and MN1 reaches ML through RML's contact |
| KP and d sinks apart and mirrored after a reorder | the KP sink stayed in the latch group | the order puts XMN2L and XMN2 beside XMNDL and XMND, turned alike |
| Metal1 spacing at the search NOR's output strap | its jog ran just under the drain contact's Metal1 | the jog sits at y = 3.70 um |
| Metal2 spacing across the sense amplifier's edge to bit 0 | pieces ended closer than half a space to a region's edge | pieces keep 0.105 um from a region's edge |
| Metal2 minimum area | a piece with one via was too short | every piece is at least 0.72 um long |
| core_function judged on the schematic | listing the helper blocks without layouts keeps a row off the extracted core | moucam_cell, moucam_ctrl, moucam_sldrv and moucam_wrdrv are included as SPICE |

## Sign-off

`signoff run signoff/moucam_core.toml` (build/run/layout2_signoff) passes drc (the kit's KLayout deck on one thread), lvs (netgen), pex, lock and faults, and gives no value for core_function, so the run ends SIGNOFF OPEN with that row on the open list in `signoff/pending`. The planted fault `tests/faults/latch_via_left_out.patch` leaves out the via from the latch inverter's drain strap to the MISMATCH track, and LVS then finds MISMATCH split into two nets. Antenna and density rules are not run.
