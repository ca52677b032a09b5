# SL driver too slow at ss_cold

The first SL driver, with a 0.6/0.3 um output stage, settled in 1.02 ns at ss_cold (periph bench, one column of 16 cells, schematic, 2026-12-22), over the 1.0 ns budget. SLB was the slow line, because 15 of the 16 cells store a 1 and so hang their XOR output on SLB.

The output stage was widened to 0.9/0.45 um. Settling at ss_cold is now 0.76 ns, and the energy per toggle at tt rose from 45.7 to 47.3 fJ (same bench).

The energy cut of 2026-12-23 later removed the transmission gate from the SLB path and narrowed both output stages to 0.7/0.35 um, which settles in 0.82 ns at ss_cold (see the note on search-line driver and encoder energy).
