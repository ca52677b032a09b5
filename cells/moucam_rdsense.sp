* moucam read sense

.subckt moucam_rdsense PRE_N RBL Q VDD VSS

* precharge and keep RBL
XPRE RBL PRE_N VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ restores 17 fF well inside the precharge
XKEEP RBL sense VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ long: some uA beats 15 cells of leakage, loses to the read stack

* sense RBL with a high trip point
XSNP sense RBL VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ 4x the NMOS: trips early on a falling RBL
XSNN sense RBL VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum: keeps the trip point high

* buffer to Q
XB1P senseb sense VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum: one gate load
XB1N senseb sense VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XB2P Q senseb VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ output wire and the next gate
XB2N Q senseb VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends moucam_rdsense
