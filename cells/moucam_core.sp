* moucam core: sense amplifier, reset, hold stage and bits 0 to 3

.subckt moucam_core MLRST MLRSTB SEN SENB MM ML SML WL RWL
+ BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 SL0 SL1 SL2 SL3 SLB0 SLB1 SLB2 SLB3
+ RBL0 RBL1 RBL2 RBL3 VDD VSS

XRESET MLRST MLRSTB SENB ML SML kp sp VDD VSS moucam_mlreset
XSENSE SEN SENB ML SML kp sp mismatch VDD VSS moucam_dmlsa
XHOLD mismatch sp MM VDD VSS moucam_mmbuf

XB0 BL0 BLB0 WL SL0 SLB0 ML SML RWL RBL0 VDD VSS moucam_cell
XB1 BL1 BLB1 WL SL1 SLB1 ML SML RWL RBL1 VDD VSS moucam_cell
XB2 BL2 BLB2 WL SL2 SLB2 ML SML RWL RBL2 VDD VSS moucam_cell
XB3 BL3 BLB3 WL SL3 SLB3 ML SML RWL RBL3 VDD VSS moucam_cell

.ends moucam_core
