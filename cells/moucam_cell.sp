* moucam 13T CAM cell

.subckt moucam_cell BL BLB WL SL SLB ML SML RWL RBL VDD VSS

* storage core
XPU1 q qb VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum: loses to the access device at sf
XPU2 qb q VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum: loses to the access device at sf
XPD1 q qb VSS VSS sg13_lv_nmos w=0.42u l=0.13u as=0.143p ad=0.143p ps=1.52u pd=1.52u  $ 1.5x access: no upset on write of the other side
XPD2 qb q VSS VSS sg13_lv_nmos w=0.42u l=0.13u as=0.143p ad=0.143p ps=1.52u pd=1.52u  $ 1.5x access
XPA1 BL WL q VSS sg13_lv_nmos w=0.28u l=0.13u as=0.095p ad=0.095p ps=1.24u pd=1.24u  $ 2x the pull-up for write margin at sf_cold
XPA2 BLB WL qb VSS sg13_lv_nmos w=0.28u l=0.13u as=0.095p ad=0.095p ps=1.24u pd=1.24u  $ 2x the pull-up

* compare: g = q ? SLB : SL, rail to rail
XTN1 SLB q g VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum: drives one gate
XTP1 SLB qb g VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ passes the high level at ss_cold
XTN2 SL qb g VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum: drives one gate
XTP2 SL q g VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ passes the high level at ss_cold

* match switch ML to SML
XMS3 ML g SML VSS sg13_lv_nmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u  $ charges SML within the 1.2 ns budget at ss_cold

* decoupled read stack
XRA RBL RWL r VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.38u  $ with XRD discharges 20 fF RBL in 1 ns
XRD r q VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.38u pd=1.28u  $ gated by q: RBL falls for a stored 1

.ends moucam_cell
