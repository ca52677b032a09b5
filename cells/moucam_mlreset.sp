* moucam match-line reset

.subckt moucam_mlreset MLRST SEARCH_EN SEN ML SML KP SP VDD VSS

* SEN = SEARCH_EN and not MLRST
XEI1 enb SEARCH_EN VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum: one gate load
XEI2 enb SEARCH_EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum, as XEI1
XSN1 n1 enb VDD VDD sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.076p ps=1.48u pd=0.38u  $ two-high stack drives the DMLSA SEN gates
XSN2 SEN MLRST n1 VDD sg13_lv_pmos w=0.4u l=0.13u as=0.076p ad=0.136p ps=0.38u pd=1.48u  $ same as XSN1 in the stack
XSN3 SEN enb VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum: parallel pull-downs of the NOR
XSN4 SEN MLRST VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum, as XSN3

* reset devices
XRI1 mlrstb MLRST VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ drives XRKP only
XRI2 mlrstb MLRST VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum: half the PMOS
XRML ML MLRST VSS VSS sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u  $ clears 30 fF in well under the 1.7 ns reset
XRSM SML MLRST VSS VSS sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u  $ same as XRML
XRSP SP MLRST VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ beats the SP pull-up until d is restored
XRKP KP mlrstb VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ restores a few fF of KP well inside the reset; the latch foot is off, so nothing fights it

.ends moucam_mlreset
