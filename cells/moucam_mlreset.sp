* moucam match-line reset

.subckt moucam_mlreset MLRST MLRSTB SENB ML SML KP SP VDD VSS

* clear the lines and set KP
XRML ML MLRST VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum: clears 30 fF in well under the 1.7 ns reset
XRSM SML MLRST VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ same as XRML
XRSP SP SENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum: beats the two-high SP pull-up until d is restored
XRKP KP MLRSTB VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum: a few fF of KP with nothing fighting it, since the latch foot is off

.ends moucam_mlreset
