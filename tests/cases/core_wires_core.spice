* moucam_core, extracted by Magic
.subckt moucam_core MLRST MLRSTB SEN SENB MM ML SML WL RWL BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 SL0 SL1 SL2 SL3 SLB0 SLB1 SLB2 SLB3 RBL0 RBL1 RBL2 RBL3 VDD VSS
X0 xsense_d ML xsense_t VDD sg13_lv_pmos w=0.3u l=0.13u
Cw0 SL0 VSS 1e-15
Cw1 SL1 VSS 2e-15
Cw2 SL2 VSS 3e-15
Cw3 SL3 VSS 2e-15
Cw4 SLB0 VSS 0.5e-15
Cw5 SLB1 VSS 0.5e-15
Cw6 SLB2 VSS 0.5e-15
Cw7 SLB3 VSS 0.5e-15
Cw8 BL0 VSS 1.5f
Cw9 BL1 VSS 1.5f
Cw10 BL2 VSS 1.5f
Cw11 BL3 VSS 1.5f
Cw12 BL0 BLB0 0.2e-15
Cw13 BL1 BLB1 0.2e-15
Cw14 BL2 BLB2 0.2e-15
Cw15 BL3 BLB3 0.2e-15
Cw16 BLB0 VSS 0.8e-15
Cw17 BLB1 VSS 0.8e-15
Cw18 BLB2 VSS 0.8e-15
Cw19 BLB3 VSS 0.8e-15
Cw20 RBL0 VSS 4e-15
Cw21 RBL1 VSS 4e-15
Cw22 RBL2 VSS 4e-15
Cw23 RBL3 VSS 4e-15
Cw24 ML VSS 12e-15
Cw25 ML SML 0.8e-15
Cw26 SML VSS 10e-15
Cw27 VSS xsense_d 0.5e-15
Cw28 kp xsense_d 0.3e-15
Cw29 kp VSS 2e-15
Rfloat0 net_1 0 1e15
.ends moucam_core
