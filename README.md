# moucam

moucam is a 16-word by 16-bit binary content-addressable memory (CAM) macro for IHP SG13G2, built from sg13_lv devices only. It is the connection-filter table of an always-on wearable radio. A search compares a 16-bit key with every stored word at once and returns the lowest matching address with hit and multi-hit flags, in at most 3.0 ns at 1.0 V.

The array uses self-disable sensing. Each 13T cell closes a switch between the match line ML and a second line SML when its stored bit differs from the search bit. The differential match-line sense amplifier (DMLSA) charges ML, compares ML with SML, and turns its own charge path off once it has decided, so a word draws almost nothing after its decision.

## Block diagram

```
 SD[15:0] ──► 16 x moucam_sldrv ──► SL/SLB[15:0]
 D, WE, PRE_N ──► 16 x moucam_wrdrv ──► BL/BLB[15:0]
 RBL[15:0] ──► 16 x moucam_rdsense ──► Q[15:0]

 word w (x 16), on WL[w] and RWL[w]:
   MLRST, SEARCH_EN ──► moucam_mlreset ──► SEN ──► moucam_dmlsa ◄── ML/SML ── 16 x moucam_cell
                                                   │ MISMATCH, SP
                                                   ▼
                                             moucam_mmbuf ──► MM[w]

 CLK, RST_N, EN, MM[15:0] ──► moucam_encoder ──► ADDR[3:0], HIT, MULTI_HIT
```

| Block | File | Function |
|---|---|---|
| moucam_cell | `cells/moucam_cell.sp` | 6T core, transmission-gate XOR on node G driving the ML-to-SML switch, two-transistor read stack on RBL |
| moucam_dmlsa | `cells/moucam_dmlsa.sp` | charges ML, senses ML against SML, latches MISMATCH or raises SP, then chokes its own charge path |
| moucam_mlreset | `cells/moucam_mlreset.sp` | clears ML, SML and SP and sets KP while MLRST is high, and gates SEARCH_EN into SEN |
| moucam_mmbuf | `cells/moucam_mmbuf.sp` | holds the word's result through the reset and drives MM into the encoder |
| moucam_sldrv | `cells/moucam_sldrv.sp` | search-line drivers for one column |
| moucam_wrdrv | `cells/moucam_wrdrv.sp` | bitline precharge and write driver for one column |
| moucam_rdsense | `cells/moucam_rdsense.sp` | read-bitline precharge and inverter sense |
| moucam_core, moucam_word | `cells/moucam_core.sp`, `cells/moucam_word.sp` | the DMLSA, its reset and hold stage with bits 0 to 3, and the whole word |
| moucam_encoder | `rtl/moucam_encoder.sv` | priority encoder with hit and multi-hit flags, synthesised to sg13g2_stdcell and written as SPICE by `make` |

## Setting up

You need the IHP SG13G2 PDK under `PDK_ROOT`, ngspice, Yosys and the `signoff` command on your path. `signoff` is the project's sign-off tool. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open list in `signoff/pending`.

```
export PDK_ROOT=/opt/pdk PDK=ihp-sg13g2
make
```

## Commands

| Command | What it does |
|---|---|
| `make test` | unit tests, the whole `signoff run signoff/moucam.toml`, and the open list (this is what CI runs) |
| `make sim CORNER=ss TEMP=-20 VDD=1.0` | writes, reads back and searches the whole transistor-level macro at one process, temperature and supply |
| `make mc VDD=1.0` | fixed-seed mismatch runs of the sense amplifier (core) and cell write benches |

## Results

Every figure below is from the schematic, on nominal models unless a sample count is given. The rows of the specification still open are listed in `signoff/pending`.
