# KP reset fought the latch in every mismatching word

The first energy run of the whole macro (energy bench, tt, schematic, 2026-12-22) gave 8.46 fJ/bit/search, against the specification's 7. Split by device, the KP pull-up of the match-line reset (XRKP) drew 269 fJ a search over 16 words, where charging the few femtofarads of KP needs under 100 fJ.

## Cause

MN3, the latch device on KP, is gated by MISMATCH. In every word that mismatched, MISMATCH is still high when MLRST rises, so the reset pulled KP up against MN3 until KP passed the MISMATCH inverter's threshold. The 0.5 um pull-up had been sized to win that fight. A random key mismatches nearly every word, so the fight happened 16 times a search. While SEN is low, the d restore device and the pair also feed KP (ML and SML are low, so MP2 and MP3 conduct from d to KP), and MN3 sank that current as well.

## Fix

MN3 now has a foot gated by SEN (0.3/0.13 um in series with a 0.3/0.13 um MN3), so the latch is open from the fall of SEARCH_EN to the end of the reset. The KP pull-up no longer fights anything and was cut to 0.3 um. MISMATCH can then fall before MLRST rises, which is harmless because the hold stage keeps MM through the reset.

| Bench (schematic, 2026-12-22) | Before | After |
|---|---|---|
| energy, tt: fj_per_bit | 8.46 | 7.87 |
| energy, tt: MLRST and SEARCH_EN lines, reset devices (fJ) | 532 | 377 |
| core, ss_cold: search time (ns) | 2.11 | 2.14 |
| core, sf_cold: search time (ns) | 2.27 | 2.29 |

The core bench made no wrong decision and no extra edge at any of the five corners after the change. The startup testbench had to hold KP low until SEN first rose, because the open latch no longer keeps a wrong state while SEN is low (see the startup note). The search energy is still over the limit, and the row stays open.
