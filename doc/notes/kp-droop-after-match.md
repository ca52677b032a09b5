# KP drooped after a match once the keeper was gone

The KP keeper was taken out of the DMLSA because its 0.15/6 um channel hung on KP, slowed every mismatch decision and made the reset recharge it in every mismatching word. The first copy without it (core bench at ff, 1.32 V, 85 C, schematic, 2026-12-23, lab copy of the deck in `build/run/dmlsa_lab`, variant v_m14) decided every search right, but the word drew 3.74 uA 2 ns after each match, against the specification's 2 uA.

## Cause

After a match SEARCH falls and the tail switch opens, and KP floats. MP3 (SML at 0 V) still joined KP to the shared tail node, and MP2 joined that node to d, which XMNH holds low. KP drained along that path from 1.13 V to 0.89 V within 6 ns and was still falling, so the MISMATCH inverter, with 1.32 V on its source, conducted from both sides. The old keeper had hidden the path by feeding it, which is why it set the residual current before.

## Fix

Each half of the pair has its own tail switch (XMP4 for MP2, XMP4K for MP3), so after a match nothing joins KP to d. KP then floats near VDD and only off-state leakage moves it. The same bench gave 0.11 uA after the change (variant v_m17), and the sign-off runs of the final netlist give at most 0.11 uA at every corner. The split also removed a help that the shared node had given the mismatch side: MP2's current had lowered the tail under MP3. The KP-side tail was therefore sized by the first sizing condition (MP3 at 1.55 times the KP sink at fs_cold), not narrowed to win that help back, since a 0.15 um tail left only 1.05.
