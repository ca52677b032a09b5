# Macro level and its testbench

The macro (`moucam_macro`) places 16 words (`moucam_word`), one search-line driver, one write driver and one read sense for each of the 16 columns, and the synthesised priority encoder. The words share every column line, and each word hands its MM line to the encoder. Its ports are, in order, CLK RST_N EN MLRST SEARCH_EN PRE_N WE D0..D15 SD0..SD15 WL0..WL15 RWL0..RWL15 Q0..Q15 ADDR0..ADDR3 HIT MULTI_HIT VDD VSS.

Every instance is repeated, with no `m=`. A deck that uses the macro includes the kit's standard-cell SPICE, `build/moucam_encoder.sp`, `moucam_core`, `moucam_word` and `moucam_macro`.

## Wire loads

The loads are estimates at 0.2 fF/um on the assumed 5 um by 4 um cell, and go away once the array is drawn. The ML and SML wire stays in the word and the core.

| Net | Load (fF) | Reason |
|---|---|---|
| SL, SLB, BL, BLB, RBL of each column | 12.8 | 16 rows of 4 um |
| WL, RWL of each word | 16 | 16 bits of 5 um |
| MM of each word | 12.8 | down the sense-amplifier column to the encoder at the foot of the array; every word gets the longest run |
| MLRST, SEARCH_EN | 12.8 | down 16 rows |
| PRE_N, WE | 16 | across 16 columns |

## Testbench

The macro testbench (`benches/macro.sp`) stores word w as K xor 2^w, with K = B5E6 (ten ones and six zeros), so no word has as many ones as zeros. Every cell starts at the complement of its data and every MM latch at 0 (held low, qb high), both set by `.ic`. Each of these 544 nodes is read at the first time point, and a missing node or a wrong level counts as a start error.

Every input comes from a two-inverter driver with 80 ps source edges, on a supply apart from the macro's, and every output drives an inverter and 5 fF. The cycles follow the 10 ns cycle of the moucam architecture (section Cycle):

| Cycle | Operation | Checked |
|---|---|---|
| 0 | start-up, RST_N released at 1.5 ns, EN high from 0.5 ns | encoder outputs low at 9.5 ns |
| 1 to 16 | write words 0 to 15, back to back | every cell, 0.5 ns before the first read |
| 17 to 32 | read words 0 to 15 | all 16 Q outputs, 6 ns into each read |
| 33 | search K (every word mismatches at bit w) | 16 MM lines at 6.0 and 9.9 ns, encoder after the next clock edge |
| 34 | search K xor 1 (only word 0 matches) | as above |
| 35 | search K xor 2^15 (only word 15 matches) | as above |

The encoder also captures the all-zero MM lines of the start state on every edge before the first search, so HIT and MULTI_HIT must be high at 339 ns and must then fall with the first search. The search data hold the complement of K until cycle 33, so every search line moves in the first search.

The testbench prints `start_errors`, `write_errors`, `read_errors`, `search_errors`, `encoder_errors` and their sum `errors`. It reports each read, search and encoder error with its time as it checks.

## Results

Macro testbench, schematic, nominal models, run 2026-12-22 on the DMLSA with its SEN-gated latch foot. The CPU time is ngspice's analysis time, with up to seven other runs sharing the machine.

| Corner | start | write | read | search | encoder | errors | CPU time (s) |
|---|---|---|---|---|---|---|---|
| tt | 0 | 0 | 0 | 0 | 0 | 0 | 1787 |
| ss_cold | 0 | 0 | 0 | 0 | 0 | 0 | 1519 |
| ff_hot | 0 | 0 | 0 | 0 | 0 | 0 | 1750 |
| sf_cold | 0 | 0 | 0 | 0 | 0 | 0 | 1647 |
| fs_cold | 0 | 0 | 0 | 0 | 0 | 0 | 1577 |

Two earlier runs at tt, on the DMLSA before the latch foot, also gave 0 errors, with 1527 s and 1555 s of analysis time.

A shortened copy (one word written and read, then the three searches) was run at tt with WE held low. It reported 16 write errors, 16 read errors, 1 search error and 1 encoder error, so the checks see a write that never happens.

## Failures met

### MM lines set before the first search

The first shortened run reported HIT and MULTI_HIT low before the first search, although every MM latch started at 0. The operating point had left each DMLSA latch with KP near 0.03 V and MISMATCH high, because nothing defines that latch while MLRST and SEARCH_EN are low. MISMATCH set every MM latch within 0.5 ns of the start, and the first search would then have passed on that state. MLRST is now high from the start and falls at 2.5 ns, so the operating point finds every DMLSA in its reset state, and the MM latches keep the 0 they were given.

### Run time

The first shortened copy (8 cycles) took 1388 s with the default solver and a 10 ps largest step, which would have put the full testbench near 100 minutes. The deck now selects KLU (`.option klu`) and runs `tran 20p 362n 0 100p`. The same copy then took 353 s for 6 cycles with identical results, and the full 36 cycles take about 26 minutes at tt, near the 25 minutes budgeted. The configuration allows the testbench 60 minutes.
