# DMLSA: no match decision in the first core run

The first core bench run (core, tt, schematic, 2026-12-22) gave two wrong decisions out of four searches, both on the full-match searches. MM was high at the end of every search, SP never rose, and the decision margin printed was -600 mV.

## What the probe showed

The first-cut DMLSA and hold stage were put back into the revised core bench and rerun at tt with SEARCH_EN, SEARCH, KP, ML, SML, MISMATCH and SP written out (core, tt, schematic, 2026-12-22). In the full-match search, SEARCH crossed half VDD 0.21 ns after SEARCH_EN. KP fell through half VDD 0.39 ns after SEARCH_EN, while ML was at 0.09 V and SML was still at 0 V, and MISMATCH followed 0.2 ns later. Every search was therefore decided as a mismatch, and the revised bench counted 10 failed checks.

This confirms the suspected cause. With both lines at 0 V, the KP sink (0.15/0.4 um, gated by SEARCH) carried more current than MP3 could deliver from its share of the 0.3 um tail, so KP fell before either line had moved.

## Fix

The KP sink is now a minimum switch on SEARCH in series with a 0.15/1 um device whose gate sits on VDD, and the tail is 0.6 um. With ML and SML at 0 V and KP held at the MISMATCH inverter's trip point, MP3 now carries 1.47 times the sink current at fs_cold, the worst corner, and more elsewhere. The charge path was widened to 0.6/0.13 um at the same time, because ML charged far too slowly to reach the match trip level.

With these and the other changes described in "DMLSA sizing and the core bench", the core bench makes no wrong decision at any of the five corners.
