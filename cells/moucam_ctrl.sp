* moucam search control

.subckt moucam_ctrl MLRST SEARCH_EN SEN SENB MLRSTB VDD VSS

* invert MLRST for the KP reset devices
XRI1 MLRSTB MLRST VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ 16 fF line and the NAND below; neither edge is timed
XRI2 MLRSTB MLRST VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ half the PMOS

* SENB = not (SEARCH_EN and not MLRST)
* SENB falls one stage after SEARCH_EN rises, because its fall starts every search.
XSN1 SENB SEARCH_EN VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ the search has already stopped itself when SENB rises
XSN2 SENB MLRSTB VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ only acts in a reset that overlaps SEARCH_EN, behind the slower MLRSTB
XSN3 SENB SEARCH_EN n1 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.38p ps=4.68u pd=0.38u  $ two-high stack, as strong as one 1 um device, into 31 fF
XSN4 n1 MLRSTB VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.38p ad=0.68p ps=0.38u pd=4.68u  $ as XSN3

* SEN = SEARCH_EN and not MLRST, made apart from SENB
* A reset that overlaps SEARCH_EN pulls SEN down one stage after MLRST rises.
XEI1 enb SEARCH_EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ drives two NOR gates only
XEI2 enb SEARCH_EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ half the PMOS
XSE1 p1 enb VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.228p ps=3.08u pd=0.38u  $ two-high stack into the 24 fF SEN line; its rise is not timed
XSE2 SEN MLRST p1 VDD sg13_lv_pmos w=1.2u l=0.13u as=0.228p ad=0.408p ps=0.38u pd=3.08u  $ as XSE1
XSE3 SEN MLRST VSS VSS sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ the reset's pull-down of SEN
XSE4 SEN enb VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ end of search: SENB already stops the search

.ends moucam_ctrl
