* published 13T cell, for comparison

.subckt published_cell BL BLB WL SL SLB ML SML RWL RBL VDD VSS

* storage core
XPU1 q qb VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPU2 qb q VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPD1 q qb VSS VSS sg13_lv_nmos w=0.42u l=0.13u as=0.143p ad=0.143p ps=1.52u pd=1.52u
XPD2 qb q VSS VSS sg13_lv_nmos w=0.42u l=0.13u as=0.143p ad=0.143p ps=1.52u pd=1.52u
XPA1 BL WL q VSS sg13_lv_nmos w=0.28u l=0.13u as=0.095p ad=0.095p ps=1.24u pd=1.24u
XPA2 BLB WL qb VSS sg13_lv_nmos w=0.28u l=0.13u as=0.095p ad=0.095p ps=1.24u pd=1.24u

* NMOS pass XOR, g = q ? SLB : SL
XTN1 SLB q g VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ passes at most VDD minus a body-biased threshold
XTN2 SL qb g VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* match switch ML to SML
XMS3 ML g SML VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u

* read port, RBL follows Q
XRA RBL RWL rn VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.38u
XRD rn qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.38u pd=1.28u
XRB RBL RWL rp VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.38u
XRU rp q VDD VSS sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.38u pd=1.28u

.ends published_cell
