# moucam

moucam is a 16-word by 16-bit binary content-addressable memory (CAM) macro for IHP SG13G2, built from sg13_lv devices only. It is the connection-filter table of an always-on wearable radio. A search compares a 16-bit key with every stored word at once and returns the lowest matching address with hit and multi-hit flags, in at most 3.0 ns at 1.0 V.

The array uses self-disable sensing. Each 13T cell closes a switch between the match line ML and a second line SML when its stored bit differs from the search bit. The differential match-line sense amplifier (DMLSA) charges ML, compares ML with SML, and turns its own charge path off once it has decided, so a word draws almost nothing after its decision.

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

| Block | File | Function |
|---|---|---|
| moucam_cell | `cells/moucam_cell.sp` | 6T core, transmission-gate XOR on node G driving the ML-to-SML switch, two-transistor read stack on RBL |
| moucam_dmlsa | `cells/moucam_dmlsa.sp` | charges ML, senses ML against SML, latches MISMATCH or raises SP, then chokes its own charge path |
| moucam_ctrl | `cells/moucam_ctrl.sp` | makes SEN, SENB and MLRSTB once for all sixteen words: SEN is SEARCH_EN held low while MLRST is high |
| moucam_mlreset | `cells/moucam_mlreset.sp` | clears ML and SML and sets KP while MLRST is high, and clears SP while SENB is high |
| moucam_mmbuf | `cells/moucam_mmbuf.sp` | holds the word's result through the reset and drives MM into the encoder |
| moucam_sldrv | `cells/moucam_sldrv.sp` | search-line drivers for one column |
| moucam_wrdrv | `cells/moucam_wrdrv.sp` | bitline precharge and write driver for one column |
| moucam_rdsense | `cells/moucam_rdsense.sp` | read-bitline precharge and inverter sense |
| moucam_core, moucam_word | `cells/moucam_core.sp`, `cells/moucam_word.sp` | the DMLSA, its reset and hold stage with bits 0 to 3, and the whole word |
| moucam_encoder | `rtl/moucam_encoder.sv` | priority encoder with hit and multi-hit flags, synthesised to sg13g2_stdcell and written as SPICE by `make` |

## Setting up

You need the IHP SG13G2 PDK under `PDK_ROOT`, ngspice, Yosys, Magic, KLayout and the `signoff` command on your path. `signoff` is the project's sign-off tool. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open list in `signoff/pending`.

```
export PDK_ROOT=/opt/pdk PDK=ihp-sg13g2
make
```

## Commands

| Command | What it does |
|---|---|
| `make test` | unit tests, `make signoff` (both configurations, the drawn core included) and the open list (this is what CI runs) |
| `make sim CORNER=ss TEMP=-20 VDD=1.0` | writes, reads back and searches the whole transistor-level macro at one process, temperature and supply |
| `make mc VDD=1.0` | fixed-seed mismatch runs of the sense amplifier (core) and cell write benches |
| `make layout` | draws the core (sense amplifier, reset, hold stage and bits 0 to 3) in Magic from the kit's transistor generators, into `build/layout/` |
| `make extract` | extracts the drawn core and the cell alone, capacitance only, and prints their wire loads |
| `make picture` | redraws `doc/moucam_core.png` from the drawn core |
| `make crossings` | runs the cell_write, periph, core and startup testbenches once at the supply and temperature crossings outside the corners (about 20 minutes on 2 cores, not part of CI) |
| `make signoff` | draws the core, then runs `signoff run` on `signoff/moucam.toml` and `signoff/moucam_core.toml` |

## Results

Every figure below comes from the schematic (transistors with junction areas and estimated wire loads) on nominal models unless a sample count is given, from `signoff sim` runs of the named testbench on 2026-12-22 with the DMLSA as committed (latch foot gated by SEN). The core is not drawn yet, so the rows that the specification takes on the extracted core are shown on the schematic. Rows still open are listed in `signoff/pending`.

| Row | Limit | Result | Testbench and corners |
|---|---|---|---|
| Whole macro writes, reads and searches | 0 errors | 0 errors at every corner | macro, tt, ss_cold, ff_hot, sf_cold, fs_cold |
| Search time, SEARCH_EN to MM at the encoder input | 3.0 ns | 2.29 ns worst (sf_cold) | core, five corners |
| Search time, stretch | 2.2 ns | 2.29 ns at sf_cold, missed | core, five corners |
| Search energy | 7 fJ/bit/search | 7.87 fJ/bit/search, open | energy, tt |
| Residual current 2 ns after the decision | 2 uA a word | 0.49 uA (ff_hot) | core, five corners |
| Self-disable holds (no extra edge) | 0 edges | 0 at every corner | core, five corners |
| Start-up with the latch set wrong | 0 errors | 0 at every corner | startup, five corners |
| Wrong decisions over mismatch samples | 0 | 0 of 50 at -20 C, 3 of 50 late at 85 C, open | core, ss, 1.0 V, 50 samples at each end |
| Cell write margin, mean less 4 sigma | 100 mV | 152 mV (ss_cold), 117 mV (sf_cold) | cell_write, 50 samples at each corner |
| Read bitline after 3 us of searches | 1.19 V | 1.320 V (ff_hot) | rbl_idle, ff_hot |
| Read-sense current after 3 us of searches | 1 uA | 0.015 uA (ff_hot) | rbl_idle, ff_hot |
| Model against the core | 10% | not built | |
| Priority encoder bench, reset test and flow | 0 failures, no negative slack | not built | |

The core testbench at each corner (search time from SEARCH_EN to MM at the encoder input, worst of a full match, a far single-bit mismatch and a near one, each following a search with the opposite result):

| Corner | Search time (ns) | V_K on SML (mV) | V_D on ML (mV) | Residual (uA) | SP peak, far-bit mismatch (mV) | Wrong decisions |
|---|---|---|---|---|---|---|
| tt | 1.31 | 502 | 649 | 0.32 | 38 | 0 |
| ss_cold | 2.14 | 302 | 412 | 0.15 | 28 | 0 |
| ff_hot | 1.38 | 687 | 854 | 0.49 | 65 | 0 |
| sf_cold | 2.29 | 351 | 454 | 0.29 | 35 | 0 |
| fs_cold | 1.47 | 325 | 461 | 0.15 | 27 | 0 |

The cell write margin figures are means of 221.1 mV (sigma 17.2 mV) at ss_cold and 186.3 mV (sigma 17.3 mV) at sf_cold.

## Run times

A whole `make test` on a clean clone (2026-12-22, 8 cores) ended in SIGNOFF OPEN, with the spec check taking 1516 s. It reproduced every figure above, and the open items are exactly those in `signoff/pending`.


One ngspice run uses one thread. These are ngspice's analysis times from the runs above, with other runs sharing the machine.

| Testbench | Corner | CPU time (s) |
|---|---|---|
| macro | tt | 1787 |
| macro | ss_cold, ff_hot, sf_cold, fs_cold | 1519, 1750, 1647, 1577 |
| energy | tt | 489 |
| core | each corner | 36 to 42 |

## Documents

The design review table is in `doc/design_review.rst`. Each design failure met so far, with its cause and fix, is a short note in `doc/notes/`.
