* moucam_cell, extracted by Magic
.subckt moucam_cell BL BLB WL SL SLB ML SML RWL RBL VDD VSS
Cw0 ML VSS 1e-15
Cw1 ML SML 0.25e-15
Cw2 ML net_0_2_97_m2 2e-15
Cw3 SML net_0_2_97_m2 0.5e-15
Cw4 SML q 0.25e-15
Rfloat0 net_0_2_97_m2 0 1e15
.ends moucam_cell
