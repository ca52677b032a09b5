* moucam MISMATCH hold stage

.subckt moucam_mmbuf MISMATCH SP MM VDD VSS

* invert SP for the clear device
XSI1 spb SP VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum: spb only rises in the reset
XSI2 spb SP VSS VSS sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u  $ 6x: low trip, and spb falls in time for a match at ss, 1.0 V, 85 C on the drawn core

* set on MISMATCH, clear on SP, against a weak feedback inverter only
XCLR qb spb VDD VDD sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u  $ drives the output stage gate, 2x the set device
XSET qb MISMATCH VSS VSS sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u  $ 6x: MM rises two stages after MISMATCH, in time over the hot mismatch samples

* hold qb through the reset
XHF1 held qb VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum: held is the stored copy of MM
XHF2 held qb VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum, as XHF1
XHB1 qb held VDD VDD sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ long: the set and clear devices win by 5x or more
XHB2 qb held VSS VSS sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ long, as XHB1

* drive the encoder input and its wire
XBF1 MM qb VDD VDD sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u  $ 15 fF of encoder gates and 13 fF of wire
XBF2 MM qb VSS VSS sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u  $ as wide as the PMOS: the match's MM fall is the slower edge at ss and sf, 85 C

.ends moucam_mmbuf
