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

You need the IHP SG13G2 PDK under `PDK_ROOT`, ngspice, Yosys, Magic, KLayout, Icarus Verilog 13 (version 12 leaves the kit's cell models unknown at gate level), OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME` (default `/opt/orfs/flow`) and the `signoff` command on your path. `make` installs numpy, scipy and matplotlib for `python3` with pip, because the model, its tests and the datasheet's plots import them. `signoff` is the project's sign-off tool. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open list in `signoff/pending`.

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
| `make logic` | runs the priority encoder's self-checking testbench and reset test in Icarus (RTL and gate netlist), then takes it through the kit's OpenROAD flow and prints the route violations and the setup and hold slack at the slow and fast Liberty corners |
| `make model-params` | runs the model's block testbenches for every process at 1.0, 1.2 and 1.32 V and -20, 27 and 85 C, and rewrites `moucam/params.csv` (about 10 minutes on 3 cores) |
| `make datasheet` | runs the core testbench at every process, supply and temperature end, the energy testbench and a waveform run, and redraws the datasheet's plots (about 16 minutes on 2 cores) |
| `python3 -c 'import moucam.model as m; print(m.search(0xB5E7, vdd=1.0, corner="ss", temp=-20))'` | answers one search from the Python model: hit, address, multi-hit, search time, energy and the probability of a wrong decision |

## Results

Unless a row names another run, every figure below comes from the sign-off run `signoff run signoff/moucam.toml -j 8 --out build/run/b16_signoff` on 2026-12-24, on the design as committed, on nominal models unless a sample count is given. "Extracted" means that each word's core (the DMLSA, its reset and hold stage and bits 0 to 3) is the netlist extracted from the drawn core, with capacitance only, and bits 4 to 15 and the periphery are schematics with the extracted wire loads; "schematic" means transistors with junction areas and estimated wires. Rows still open are listed in `signoff/pending`.

| Row | Limit | Result | Netlist | Testbench and points |
|---|---|---|---|---|
| Whole macro writes, reads and searches | 0 errors | 0 errors at every corner | extracted | macro, tt, ss_cold, ff_hot, sf_cold, fs_cold |
| Search time, SEARCH_EN to MM at the encoder input | 3.0 ns | 2.75 ns worst (sf, 1.0 V, 85 C) | extracted | core, five corners at -20 C and 85 C |
| Search time, stretch | 2.2 ns | missed at the four 1.0 V points of ss and sf (2.31 to 2.75 ns) | extracted | core, ten points |
| Search energy | 7 fJ/bit/search | 11.39 fJ/bit/search (2915 fJ a search), open | extracted | energy, tt |
| Residual current 2 ns after the decision | 2 uA a word | 0.12 uA (ff_hot) | extracted | core, five corners |
| Self-disable holds (no extra edge) | 0 edges | 0 at every corner | extracted | core, five corners |
| Start-up with the latch set wrong | 0 errors | 0 at every corner | extracted | startup, five corners |
| Wrong decisions over mismatch samples | 0 | unmet at -20 C: 0 of 50 in this run, SP 17 mV short of the 500 mV point, and a set with other seeds fails; 7 of 50 at 85 C (two late matches each), open | extracted | core, ss, 1.0 V, 50 samples at each end |
| Cell write margin, mean less 4 sigma | 100 mV | 152 mV (ss_cold), 117 mV (sf_cold) | schematic | cell_write, 50 samples at each corner |
| Read bitline after 3 us of searches | 1.19 V | 1.320 V (ff_hot) | schematic | rbl_idle, ff_hot |
| Read-sense current after 3 us of searches | 1 uA | 0.015 uA (ff_hot) | schematic | rbl_idle, ff_hot |
| DMLSA match trip below the ML ceiling (project rows) | above 0 mV, goal 4 sigma | 9.3 to 21.6 mV; 1.5 sigma at sf, 1.0 V, 85 C, 3.4 at ss, 1.0 V, 85 C and 3.9 at sf, 1.0 V, -20 C, open | extracted | dmlsa_margin, ss and sf at 1.0 V, -20 C and 85 C, 50 samples each |
| Match time per fF on node d (project row) | 0.1 ns/fF | 0.131 to 0.166 ns/fF, open | extracted | dmlsa_dload, ss and sf at 1.0 V, -20 C and 85 C |
| Model search time against the core | 10% | 0.17 to 8.12% (worst fs_cold) | model against extracted | model, five corners |
| Model search time against the whole macro (project row) | 10% | 1.35 to 8.81% (worst fs_cold) | model against extracted | model_macro, five corners |
| Model search time (project row) | 3.0 ns | 2.36 ns | model | model, ss_cold |
| Priority encoder testbench and reset test | 0 failures, 0 unknown outputs | 0 and 0, 984 checks on each netlist | RTL and gate netlist | logic_bench |
| Routed encoder | 0 violations, no negative slack | 0 violations; setup slack 2.28 ns (slow), 3.29 ns (fast); hold slack 0.264 ns (slow), 0.104 ns (fast), 5% derate | routed | logic_flow |
| Drawn core: DRC, LVS, core_function and faults | clean, matched, 0 errors | SIGNOFF PASS | extracted | `signoff run signoff/moucam_core.toml` (build/run/b16_signoff_core), five corners |

The core testbench at the ten points (search time from SEARCH_EN to MM at the encoder input, worst of a full match, a far single-bit mismatch and a near one, each following a search with the opposite result):

| Corner | Temp (C) | Search time (ns) | V_K on SML (mV) | V_D on ML (mV) | Residual (uA) | SP peak, far-bit mismatch (mV) |
|---|---|---|---|---|---|---|
| tt, 1.2 V | -20, 85 | 1.25, 1.46 | 447, 508 | 615, 684 | 0.03, 0.06 | 112, 49 |
| ss, 1.0 V | -20, 85 | 2.50, 2.71 | 300, 350 | 417, 481 | 0.04, 0.06 | 170, 120 |
| ff, 1.32 V | -20, 85 | 0.86, 1.06 | 560, 628 | 754, 826 | 0.04, 0.12 | 66, 38 |
| sf, 1.0 V | -20, 85 | 2.31, 2.75 | 336, 394 | 452, 523 | 0.04, 0.08 | 97, 31 |
| fs, 1.0 V | -20, 85 | 1.74, 1.86 | 319, 373 | 468, 533 | 0.04, 0.07 | 165, 108 |

The cell write margin figures are means of 221.1 mV (sigma 17.2 mV) at ss_cold and 186.3 mV (sigma 17.3 mV) at sf_cold. `make crossings` at the five supply and temperature crossings found no failure (see the note on crossings); it has not been rerun since the testbenches took the array's control-line loads.

## Run times

The sign-off run of `signoff/moucam.toml` above took 49 min on 8 cores with 8 jobs (295 min of CPU), with `make datasheet` sharing the machine for part of it, and `signoff/moucam_core.toml` 2 min. The three planted faults of `signoff/moucam.toml` were all caught, in 278 s, and those of `signoff/moucam_core.toml` too. A clean-clone run of `.ci/run` on 2026-12-23 (8 cores, empty HOME, commit ffafe61), before the whole-macro model testbench was added, took 2235 s (37.3 min, over the specification's aim of 30 minutes). The whole-macro model testbench adds 451 to 581 s of ngspice analysis at each of the five corners.

One ngspice run uses one thread. These are ngspice's analysis times from the sign-off run, with eight runs sharing the machine.

| Testbench | Corner | CPU time (s) |
|---|---|---|
| macro | tt | 1735 |
| macro | ss_cold, ff_hot, sf_cold, fs_cold | 1543, 1738, 1626, 1579 |
| energy | tt | 576 |
| startup | each corner | 130 to 161 |
| core | each point and sample | 27 to 61 |
| model_macro, whole-macro deck | each corner | 451 to 581 |

## Documents

The datasheet, `doc/datasheet.md`, is the user's reference: pins, cycle, electrical characteristics, the changes to the published technique, and the model. The design review table is in `doc/design_review.rst`. Each design failure met so far, with its cause and fix, is a short note in `doc/notes/`.
