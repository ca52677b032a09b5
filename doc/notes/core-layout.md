# Drawn core

The drawn core, `moucam_core`, holds the DMLSA, its match-line reset, the MISMATCH hold stage and bits 0 to 3 of one word. `make layout` draws it with the Magic script `layout/moucam_core.tcl`, which places the kit's sg13_lv_nmos and sg13_lv_pmos generators at the sizes in the cell netlists of `cells/` and wires them from two tables in the script. The GDS and the Magic views go to `build/layout/` and are never committed. The picture below is made by `make picture`.

![Drawn core](../moucam_core.png)

This is the third drawing of the core. The first was about three times larger, and its wires loaded the word lines and the sense amplifier's nodes far beyond the budget. The second kept the cell and redrew the sense amplifier at the word pitch. The third redraws the sense amplifier for the split-tail DMLSA and for the sizes that the extracted core needed (see the DMLSA sizing note, "On the drawn core"). Earlier figures are kept below for comparison.

## Size and pitch

The core and its cell are drawn at one word pitch, so that words can later stack into the array. The rails are centred on the pitch boundary, so a mirrored neighbour shares them.

| Part | Width (um) | Height (um) | Second drawing (um) | First drawing (um) |
|---|---|---|---|---|
| Cell (`moucam_cell`, placed four times without mirroring) | 4.32 | 4.94 | 4.32 by 4.94 | 8.225 by 7.40 |
| Sense amplifier, reset and hold stage | 22.51 | 4.94 | 27.60 by 4.94 | 45.34 by 7.40 |
| Core | 39.79 | 4.94 | 44.88 by 4.94 | 78.24 by 7.40 |

The drawn checks of build/run/s9_drawn give an area of 221.66 um², against 249.75 um² for the second drawing (build/run/layout2_signoff) and 624.83 um² for the first (build/run/layout_signoff). The pitch is set by the cell, whose three device rows and Metal2 tracks fit 4.94 um between rail centres. The sense amplifier is drawn to the same pitch.

## How the script draws

Each region is drawn from a table. The cell has three device rows: the read stack and match switch (NMOS, y = 1.54 um), the access and storage devices with the XOR's NMOS (y = 2.80 um) and the storage and XOR PMOS (y = 4.06 um). The sense amplifier, reset and hold stage has a PMOS row (y = 4.29 um) over an NMOS row (y = 0.89 um). Every region sits on a VSS rail at y = 0 and a VDD rail at the pitch, each on its tap stripe.

A row table lists chains from left to right by their netlist names. The devices of a chain in braces share a diffusion between neighbours, and the script turns each device so that it shares a contact with the next. A number gives the x where the next chain starts, and a number with a leading `+` gives it from the start of its segment; `|` starts the following chains of every row at one x, clear of all rows, `dummy` adds a poly dummy gate beside the chain's end, and a leading `-` asks for the first device's drain on the right. The script takes every W and L from the netlists and folds a transistor wider than the table's limit into equal fingers. It fails when the table leaves out a transistor of the netlist or names one that the netlist lacks, so you redraw a changed size with `make layout` and no edit. Each transistor is made once by the kit's generator and flattened in place, so that a contact shared by two widths merges into one.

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

The sense amplifier's devices are ordered by their connections. From the left there are the hold stage, the search NOR with its gates on P-to-N poly bars, the search inverter, the SP NOR with MPR, MNH and the d sink, and MP2 with both tail switches. A segment of its own follows with MP3, the KP sink, the latch's MN3 and its foot, the KP reset and the MISMATCH inverter, and the last segment holds the charge devices MP1 and MN1 and the ML and SML clears next to bit 0. Every segment starts both rows at one x, so a longer d sink moves the later segments as a whole, which is what the planted circuit fault does.

KP was gathered this way because its wire sets the mismatch decision: halving KP's wire in a lab copy of the second drawing's extraction took 0.39 ns off the mismatch at sf, 1.0 V, 85 C. The KP contacts of MP3 and the reset lie in the PMOS row 0.86 um apart, the KP sink's and MN3's share one NMOS contact beneath, and a Metal3 jumper joins their Metal2 pieces. KP carries 3.78 fF of wire (second drawing 4.45 fF). The long gates of both sinks are joined under the NMOS row and reach VDD by a Metal1 riser through the gap in the PMOS row between MP3 and the KP reset. MN1's two fingers take SEARCH through a poly bar to a pad left of their first ML contact, since the contacts of 0.45 um fingers leave no room for a pad above the row. MP1's fingers share one pad between their gates.

Node d stays on local Metal1 and poly. The SP2 and SP4 gates form its riser between the rows, with short Metal1 out to MPR and MP2 above and to the MND and MNH drains below. The riser spans the 3.4 um between the rows, so d carries 1.38 fF of wire, against about 1.2 fF in all that the match path was sized for.

## Matching

| Rule | How it is drawn |
|---|---|
| MP2 and MP3 | not as planned: MP2 sits at the end of the chain with the tails, drain to the left, and MP3 starts the KP segment, drain to the right, 2.04 um from MP2 with the two tails between them. The plan's pair shared one tail, which the split tails removed, and gathering the KP devices beside MP3 was worth more to the decision than the pair's placement. MP2's outer neighbour is a poly dummy; MP3 has none beside its drain, where the VDD riser of the long gates passes. The mismatch samples hold each device's own variation, not a gradient across 2 um, so this is listed in `signoff/pending` |
| KP and d sinks | each long device next to its switch, both long devices on the VSS side; the d sink ends its segment and the KP sink starts the next, so they face each other mirrored across 0.73 um |
| Match switches | the cell is one subcell placed by translation only, so every MS3 has the same orientation |

## Labels

Every port is labelled on its metal in the top cell, and so are kp, sp, mismatch, xsense_search, xsense_d, xhold_held, xhold_qb and xb0_q to xb3_qb. signoff names the extracted nets after the schematic, with `/` turned into `_`, so the extracted core has nets such as xsense_search and xb0_q. signoff renames a bench's probe xcore.xb0.q to xcore.xb0_q only when the path starts at the drawn cell's instance. Every bench places the core inside moucam_word, so probes such as v(xw.xcore.xsense.search) and the `.ic` on xmacro.xw0.xcore.xb0.q keep their dots and find no node. These runs, made on the first drawing, show it at tt:

| Run | Deck | Result |
|---|---|---|
| build/run/layout_signoff | core testbench | no value: no vector v(xw.xcore.xsense.search) |
| build/run/layout_startup_nested | startup testbench | no vector v(xw.xcore.xb0.q) |
| build/run/layout_startup_flat | startup testbench with xb0_q to xb3_q and xsense_search | errors = 0 |
| build/run/layout_ic_nested | `.ic` on xw.xcore.xb0.q, qb and xhold.held, qb | `.ic` syntax error |
| build/run/layout_ic_flat | the same `.ic` on xb0_q, xb0_qb, xhold_held, xhold_qb | q 0.02 uV, qb 1.2 V, held 0.002 uV at 0.1 ns |

The probes that name a net of moucam_core itself (kp, sp, mismatch) resolve unchanged. Every testbench therefore probes the extracted names (xw.xcore.xsense_search, xw.xcore.xb0_q and the like), and signoff runs them only on the extracted core.

## Extracted wires

`make extract` extracts the core, and the cell alone, with capacitance only and prints the wire loads. The column lines are the mean over the four drawn cells. ML and SML per bit come from the cell alone, because in the core the sense amplifier's part of those lines cannot be told apart. The per-bit figures are from build/run/s9_extract.log (`make extract` on the third drawing) and are the same as the second drawing's (build/run/layout2_extract), since the cell is unchanged; the first drawing's are from build/run/layout_extract.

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

Over the whole core ML carries 7.96 fF and SML 6.39 fF of wire, with 0.253 fF between them (second drawing 7.04, 6.59 and 0.286 fF; first drawing 15.53, 14.98 and 1.06 fF). ML starts at MP2's gate in the middle segment and SML at MP3's, so both cross the KP segment. Five Metal3 columns share each 4.32 um cell, so each column line couples to its two neighbours, and SL and SLB change track once inside the cell. This holds the column lines above 1.2 fF a word.

The sense amplifier's own nodes carry less wire than in the first drawing, but still more than the sizing assumed.

| Node | Wire (fF) | Second drawing (fF) | First drawing (fF) |
|---|---|---|---|
| d | 1.38 (against about 1.2 fF in all that the match path was sized for) | 1.59 | 4.43 |
| SP | 5.63 | 8.31 | 18.52 |
| MISMATCH | 8.36 | 8.28 | 17.81 |
| KP | 3.78 | 3.85 | 9.62 |
| SEARCH | 4.46 | 5.43 | 7.89 |
| SEN | 3.27 | 3.74 | |

The second drawing's figures are those of its old DMLSA (build/run/layout2_extract); the split-tail DMLSA redrawn in its order gave KP 4.45, SP 4.51, MISMATCH 8.04 and SEARCH 4.39 fF (build/run/s6_core_tt). MISMATCH still reaches every part of the region, from the hold stage on the left to MP1 next to bit 0, about 20 um, and is the largest node load left.

## Core testbench on the extracted core

Every row of `signoff/moucam.toml` that the specification takes on the extracted core now runs on it, and the probe names above resolve. The core testbench on the third drawing met every row at the ten points of the search-time rows, worst 2.69 ns at sf, 1.0 V, 85 C (build/run/s9_core_*); the DMLSA sizing note gives the figures and the attempts that led there. SML's peak in the full match, which the RWL shield is for, is 19 to 57 mV at every point but ff, 1.32 V, where it reaches 294 mV, against a mismatch trip (V_K) of 560 to 628 mV there.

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
| core_function judged on the schematic | listing the surrounding blocks without layouts keeps a row off the extracted core | moucam_cell, moucam_ctrl, moucam_sldrv and moucam_wrdrv are included as SPICE |
| `make layout` failed on the landed main, so CI stopped after 8 s | the sense amplifier's netlist dropped the KP keeper (XMPK, XMPKL) and split the tail, but the script's tables still named the old devices | the tables were redrawn for the new netlist; a change of devices and its drawing land together, since the script refuses a table that names a missing device |
| poly to diffusion spacing between MP3 and the KP-side tail | a 0.3 um gate beside a 0.6 um device's diffusion in one chain | MP3 starts a chain of its own, and a Metal1 bridge carries its tail |
| the layout broke when the planted fault lengthened the d sink | later chains sat at fixed x in one row and moved in the other | chains after a long device start at a segment boundary, or at an offset from it with `+` |
| Metal1 spacing at MN1's SEARCH pad | the contacts of 0.45 um fingers rise to about 1.1 um, too close to a pad on the 1.34 um track | MN1's gates join on poly to a pad left of the first ML contact |
| poly crossing between the KP bar and the MN3 and foot risers | the bar's jog between the rows ran through their gate risers | the bar jogs at y = 3.55 um, above the risers' pads |
| Metal1 spacing on the hold stage's qb strap | 0.6 um fingers of the clear device lowered their contacts' Metal1 to 4.0 um, against the strap at 3.85 um | the strap is dropped; each qb contact reaches the qb track on its own |

## Sign-off

`signoff run signoff/moucam_core.toml` (build/run/s9_signoff_core_a, 2026-12-23, 336 s on 2 jobs) ended in SIGNOFF PASS: drc (the kit's KLayout deck on one thread), lvs (netgen), pex, lock, core_function with no wrong decision at the five corners, and both planted faults caught. The layout fault `tests/faults/latch_via_left_out.patch` leaves out the via from the latch inverter's drain strap to the MISMATCH track, and LVS then finds MISMATCH split into two nets. The circuit fault `tests/faults/d_sink_long_device.patch` draws the d sink's long device at 5 um; the layout is rebuilt clean from the changed netlist, and core_function then fails at four of the five corners (2 errors each, late matches). Antenna and density rules are not run.
