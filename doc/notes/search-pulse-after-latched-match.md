# SEARCH pulse in a reset after a latched match

When SEARCH_EN stays high through a match-line reset and the DMLSA holds a match (SP high), SEARCH rises for about 0.15 ns just after MLRST rises. The startup testbench saw it at every corner once it started from a latched match (startup, schematic, 2026-12-23, `build/run/periph_startup5_CORNER`):

| Corner | SEARCH peak in the overlap (mV) | peak word current (uA) |
|---|---|---|
| tt | 642 | 79 |
| ss_cold | 430 | 31 |
| ff_hot | 656 | 127 |
| sf_cold | 459 | 47 |
| fs_cold | 504 | 41 |

ML rose by about 20 mV and the reset still completed, so the next searches decided right. The check that SEARCH stays below 10% of VDD in the overlap failed, and with it the start-up row.

## Cause

SEARCH is a NOR of SENB, SP and MISMATCH. In a normal cycle SEARCH_EN falls at 0.5 ns, so SENB is high before MLRST rises at 0.8 ns. In the overlap, SENB rises only after MLRST has passed an inverter and the SENB NAND of moucam_ctrl and charged the SENB line. The SP clear device of the reset (XRSP) is gated by MLRST itself, so SP falls first. At tt, SP is down to 0.49 V at 81.10 ns of the run and SENB only starts to rise at 81.15 ns. With MISMATCH low, nothing holds SEARCH low in between. From a latched mismatch the pulse cannot form, because MISMATCH holds SEARCH low until the reset has cleared it, and SENB rises first.

## Fix tried

A copy of the netlist cleared SP only while both MLRST and SENB are high: XRSP became two 0.6/0.13 um NMOS in series, gated by MLRST and by SENB, which needed SENB as a new port of moucam_mlreset. In a normal cycle SENB is high well before MLRST, so the clear is unchanged there. The startup testbench on that copy reported 0 errors, with SEARCH peaks of 42 mV at tt and 31 mV at ss_cold, and match times 0.01 and 0.03 ns longer (startup, tt and ss_cold, schematic, 2026-12-23, `build/run/periph_startup_fixtry_tt`, `_ss_cold`). The copy is not part of the project. The change adds 16 gates on the SENB line and moves the reset, so it belongs with the reset and control and needs their core, energy and macro runs.

## Fix kept

The reset now clears SP through one minimum NMOS gated by SENB alone (XRSP in `cells/moucam_mlreset.sp`, with SENB a port of moucam_mlreset). SP is then cleared whenever sensing is off: in a normal cycle from SEARCH_EN falling, and in the overlap from SENB rising, never while SENB is still low. The hold stage has taken the result before SENB rises, and MM holds through the reset. The startup testbench on the extracted core counted no error at the five corners (build/run/s9_signoff/spec/startup, SEARCH at most 17 mV in the overlaps) or at the five crossings (build/run/crossings, see the note on crossings). The series pair of the tried fix was not needed, since clearing SP while MLRST is low does no harm once sensing is off.
