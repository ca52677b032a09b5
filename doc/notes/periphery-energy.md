# Search-line drivers and encoder energy

Two parts of the search-energy budget belong to the periphery: the SL drivers (budget 400 fJ a search) and the encoder with its clock (budget 142 fJ). Both parts also hold the charge of their input pins (SD, and CLK, EN and RST_N), which the first runs below counted as the whole supply of the testbench's buffers on those pins. This note gives the present design of both blocks and what each change saved.

## Search-line driver

Each column's driver (`moucam_sldrv`) drives SL with two inverters from SD and SLB with one inverter straight from SD. The output stages are 0.7/0.35 um.

| Device | W/L (um) | Drives |
|---|---|---|
| XI1P, XI1N | 0.3/0.13, 0.15/0.13 | node sdb, the SL stage |
| XSLP, XSLN | 0.7/0.13, 0.35/0.13 | SL |
| XSBP, XSBN | 0.7/0.13, 0.35/0.13 | SLB, from SD |

The earlier driver matched the SL and SLB delays with an always-on transmission gate in the SLB path. That gate only added junction and channel charge on SD, so it was removed, and SLB now switches one stage before SL. Each cell's XOR node follows exactly one of the two lines (SLB when Q is 1, SL when Q is 0), so the skew moves no charge between the lines. On a falling SD both lines are high for a few tens of picoseconds and every match switch of the column conducts. This happens at 0 ns of the cycle, while each word still holds its last result, and the core testbench at ss_cold (both temperature ends) still made no wrong decision with the new driver (run `build/run/periph_core_sl_ss`, 2026-12-23: 0 wrong decisions, 0 extra edges, search time 2.06 ns at -20 C and 2.49 ns at 85 C).

The falling edge of the line sets the settling time. An NMOS of 0.3 um gave 0.95 ns at ss_cold, too close to the 1.0 ns budget.

| Periph testbench, schematic, 2026-12-23 | Output stage (um) | sl_settle_ns at ss_cold | sl_settle_ns at tt | sl_energy_fj at tt |
|---|---|---|---|---|
| before (transmission gate, `build/run/periph_periph_base_ss`, `_tt`) | 0.9/0.45 | 0.762 | 0.385 | 47.26 |
| now (`build/run/periph_periph_sl1_ss_cold`, `_tt`) | 0.7/0.35 | 0.821 | 0.434 | 46.24 |

`sl_energy_fj` counts the driver's own supply for one toggle. The periph testbench drives SD from a bench inverter on the common supply, so the saving on SD does not show there.

Most of the SL part is the line itself. One rising line costs about 31 fF of wire, XOR junctions and XOR nodes (the 16 cells' G nodes charge through the line), or about 45 fJ at 1.2 V, and the energy testbench's keys toggle 48 columns over its six judged searches, 8 a search. Sizing can only trim the driver's own share, a few fJ a toggle.

## Encoder

The encoder (`rtl/moucam_encoder.sv`) finds the lowest matching word, registers the flags HIT and MULTI_HIT on every CLK edge while EN is high, and registers ADDR through a clock gate that is enabled only when EN is high and the new address differs from ADDR. Synthesis maps the gate to the kit's `sg13g2_lgcp_1`. The address stays 0 through every search without a hit, so its four registers are clocked in few cycles. The function is unchanged, which the encoder's self-checking testbench (`tests/logic_bench.sv`, see the note on the encoder testbench and flow) checks in Icarus on the RTL and on the synthesised netlist with the kit's cell models, against vectors from the Python model. `tests/test_encoder_logic.py` shows that it fails a copy with the planted priority fault, a copy whose address gate ignores EN, and a copy whose HIT register has no reset.

The following was measured on an uncommitted copy of the energy testbench's encoder stimulus (tt, the encoder alone, 2026-12-23), and decided the design:

| Item | fJ at 1.2 V |
|---|---|
| `sg13g2_dfrbpq_1` clocked with D static, one cycle | 18.9 |
| `sg13g2_lgcp_1` clocked with GATE low, one cycle | 14.2 |
| one gate output toggling inside the encoder, with its fanout | 10 to 17 |
| one MM edge into the first synthesised encoder | 60 to 180 |

A clock gate costs about as much as one register, so a gate pays only for a group of registers that is idle in most cycles. In the energy testbench HIT changes at four of the six judged clock edges, because two judged keys equal stored words, so gating the flags as well made the total worse (251 fJ against 228 fJ for the encoder and clock in that copy), and so did one gate for all six registers (258 fJ) or an address gate enabled by any hit (242 fJ). Restructuring the priority logic as a tree of four-bit groups, and other ABC scripts, gave no saving.

## Results

Energy testbench, tt, schematic, nominal models, 2026-12-23, each run with `--samples 0` and its regenerated `benches/energy.sp`. Every run had 0 start errors, 0 missing supplies, 0 missing devices and 0 decision errors.

| Part (fJ a search) | Budget | ff3e95e (`periph_energy_base`) | SL driver (`periph_energy_sl`) | SL driver and encoder (`periph_energy_sl_enc`) |
|---|---|---|---|---|
| SL drivers | 400 | 421.8 | 404.4 | 404.4 |
| ML and SML | 440 | 505.2 | 504.8 | 504.8 |
| DMLSA internal nodes | 240 | 349.3 | 349.6 | 349.4 |
| pair and sink | 140 | 171.2 | 171.1 | 171.1 |
| MLRST and SEARCH_EN lines, reset devices | 190 | 354.7 | 354.6 | 354.6 |
| MM hold stages and MM lines | 60 | 19.7 | 19.7 | 19.1 |
| encoder and clock | 142 | 276.6 | 276.5 | 228.7 |
| remainder | | 1.2 | 1.1 | 0.1 |
| total | 1612 | 2099.5 (8.20 fJ/bit) | 2081.8 (8.13 fJ/bit) | 2032.2 (7.94 fJ/bit) |

Run folders are under `build/run/`. The analysis took 456 s at tt for the first run. With the testbench's drivers counted, the SL change saved 17.4 fJ and the encoder change 47.9 fJ, and the SL part was still 4 fJ over its line and the encoder part 87 fJ over it.

The energy testbench now charges each switching input pin to the macro at VDD times the charge that flows into it, instead of counting the testbench's drivers. Both ends were rerun that way (energy, tt, schematic, nominal models, 2026-12-23, same checks clean):

| Part (fJ a search) | Budget | main before the cut (`periph_energy_pins_base`) | SL driver and encoder (`periph_energy_pins`) |
|---|---|---|---|
| SL drivers | 400 | 385.0 | 367.6 |
| ML and SML | 440 | 505.2 | 504.8 |
| DMLSA internal nodes | 240 | 349.3 | 349.4 |
| pair and sink | 140 | 171.2 | 171.1 |
| MLRST and SEARCH_EN lines, reset devices | 190 | 340.0 | 339.9 |
| MM hold stages and MM lines | 60 | 19.7 | 19.1 |
| encoder and clock | 142 | 270.9 | 221.7 |
| remainder | | 1.1 | 0.0 |
| total | 1612 | 2042.3 (7.98 fJ/bit) | 1973.5 (7.71 fJ/bit) |

Counted this way, the SL part is within its line and the encoder part is 80 fJ over it.

In the encoder-only copy, the testbench's clock buffer drew 29 fJ a search and the two flag registers, clocked in every cycle, about 38 fJ. The encoder part cannot reach its line while the flags are clocked in every cycle and two of the six judged keys make them change.

## On the drawn core

On the extracted core the SL drivers take 543.8 fJ a search and the encoder with its clock 221.9 fJ (energy, tt, build/run/s9_energy), against 454.9 and 221.8 fJ with the schematic core (build/run/s8_energy_split). The SL drivers' rise is the drawn column wire, 1.65 fF of SL and 1.57 fF of SLB a word from `make extract` against the 0.8 fF estimated before the drawing. The periphery was not changed again in this round; the energy row's open figure and its causes are in the energy testbench note and the DMLSA sizing note.

## Failures met

### Encoder smoke testbench at ss_cold

With the clock-gated encoder, the encoder smoke testbench stopped at its operating point at ss_cold, with every node at NaN after gmin and source stepping, and 'timestep too small' on node clk (encoder_smoke, ss_cold, schematic, 2026-12-23, `build/run/periph_encsmoke_ss`). The other four corners ran with 0 errors. The failure stayed when the clock gate was replaced by a resistor and when the XOR cells were kept out of synthesis, so no one cell causes it. A copy of the same deck with `.option klu`, as the macro testbench uses, ran with 0 errors. The macro testbench, shortened to 2 ns, found its operating point at all five corners with the new encoder (copies in a scratch folder, 2026-12-23). The smoke testbench now selects KLU too, and gives 0 errors at ss_cold and tt (encoder_smoke, schematic, 2026-12-23, `build/run/pre_smoke`).

The address registers are clocked through the gate, so ADDR now follows CLK later than HIT. In that KLU copy at ss_cold, clk_to_q_ps was 643 ps against 367 ps for the first encoder.

The whole macro with the new SL driver and encoder wrote, read and searched its pattern with 0 errors at tt and ss_cold (macro, schematic, nominal models, 2026-12-23, `build/run/periph_macro_tt`, `_ss_cold`). It was not rerun at the other three corners.
