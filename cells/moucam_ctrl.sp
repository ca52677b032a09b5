* moucam search control

.subckt moucam_ctrl MLRST SEARCH_EN SEN SENB MLRSTB VDD VSS

* invert MLRST for the KP reset devices of the sixteen words
XRI1 MLRSTB MLRST VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ drives only the 16 KP reset gates and their line; 90% of VDD 0.45 ns after SEARCH_EN at ss_cold, before SEARCH rises
XRI2 MLRSTB MLRST VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ half the PMOS

* invert MLRST again for the SENB and SEN gates alone
* In the whole macro the MLRSTB line is still rising when SEARCH_EN rises at ss_cold, so a SENB
* gate on that line held every search back by about 0.25 ns. This copy carries only the gates
* below and follows the MLRST line's fall: at ss_cold it passes 90% of VDD 0.07 ns after SEARCH_EN
* crosses half VDD, and a reset that ends 1 ns before SEARCH_EN gains only 12 ps.
XRL1 rstl MLRST VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ about 8 fF of gate to charge
XRL2 rstl MLRST VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ half the PMOS

* SENB = not (SEARCH_EN and not MLRST)
* SENB falls one stage after SEARCH_EN rises, because its fall starts every search.
XSN1 SENB SEARCH_EN VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ the search has already stopped itself when SENB rises
XSN2 SENB rstl VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ only acts in a reset that overlaps SEARCH_EN
XSN3 SENB SEARCH_EN n1 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.38p ps=4.68u pd=0.38u  $ two-high stack, as strong as one 1 um device, into the SENB line
XSN4 n1 rstl VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.68p ps=0.38u pd=4.68u  $ as XSN3

* SEN = SEARCH_EN and not MLRST, made apart from SENB
* SEN carries about 80 fF in the array. A small NAND drives a wide pull-up, which MLRST also cuts
* and pulls down at once, so that a reset that overlaps SEARCH_EN takes SEN low one stage after
* MLRST rises. The first two-high stack from SEARCH_EN's inverter had SEN at 0.45 V 1 ns after
* SEARCH_EN at ss_cold.
XSX1 senx SEARCH_EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ drives the SEN stage only
XSX2 senx rstl VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ as XSX1
XSX3 senx SEARCH_EN n2 VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.228p ps=3.08u pd=0.38u  $ two-high stack, twice the PMOS
XSX4 n2 rstl VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.228p ad=0.408p ps=0.38u pd=3.08u  $ as XSX3
XSE1 p1 MLRST VDD VDD sg13_lv_pmos w=3.6u l=0.13u as=1.224p ad=0.684p ps=7.88u pd=0.38u  $ two-high stack as strong as one 1.8 um device into the SEN line
XSE2 SEN senx p1 VDD sg13_lv_pmos w=3.6u l=0.13u as=0.684p ad=1.224p ps=0.38u pd=7.88u  $ as XSE1
XSE3 SEN senx VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ end of search: SENB already stops the search
XSE4 SEN MLRST VSS VSS sg13_lv_nmos w=3.6u l=0.13u as=1.224p ad=1.224p ps=7.88u pd=7.88u  $ the reset's pull-down of SEN: under 10% of VDD 0.40 ns after MLRST rises at ss_cold

.ends moucam_ctrl
