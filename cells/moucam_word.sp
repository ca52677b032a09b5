* moucam word: core and bits 4 to 15

.subckt moucam_word MLRST MLRSTB SEN SENB MM WL RWL
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ SL0 SL1 SL2 SL3 SL4 SL5 SL6 SL7 SL8 SL9 SL10 SL11 SL12 SL13 SL14 SL15
+ SLB0 SLB1 SLB2 SLB3 SLB4 SLB5 SLB6 SLB7 SLB8 SLB9 SLB10 SLB11 SLB12 SLB13 SLB14 SLB15
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15
+ VDD VSS

XCORE MLRST MLRSTB SEN SENB MM ml sml WL RWL BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 SL0 SL1 SL2 SL3 SLB0 SLB1 SLB2 SLB3 RBL0 RBL1 RBL2 RBL3 VDD VSS moucam_core

XB4 BL4 BLB4 WL SL4 SLB4 ml sml RWL RBL4 VDD VSS moucam_cell
XB5 BL5 BLB5 WL SL5 SLB5 ml sml RWL RBL5 VDD VSS moucam_cell
XB6 BL6 BLB6 WL SL6 SLB6 ml sml RWL RBL6 VDD VSS moucam_cell
XB7 BL7 BLB7 WL SL7 SLB7 ml sml RWL RBL7 VDD VSS moucam_cell
XB8 BL8 BLB8 WL SL8 SLB8 ml sml RWL RBL8 VDD VSS moucam_cell
XB9 BL9 BLB9 WL SL9 SLB9 ml sml RWL RBL9 VDD VSS moucam_cell
XB10 BL10 BLB10 WL SL10 SLB10 ml sml RWL RBL10 VDD VSS moucam_cell
XB11 BL11 BLB11 WL SL11 SLB11 ml sml RWL RBL11 VDD VSS moucam_cell
XB12 BL12 BLB12 WL SL12 SLB12 ml sml RWL RBL12 VDD VSS moucam_cell
XB13 BL13 BLB13 WL SL13 SLB13 ml sml RWL RBL13 VDD VSS moucam_cell
XB14 BL14 BLB14 WL SL14 SLB14 ml sml RWL RBL14 VDD VSS moucam_cell
XB15 BL15 BLB15 WL SL15 SLB15 ml sml RWL RBL15 VDD VSS moucam_cell

* add the ML and SML wire of bits 4 to 15, with their coupling
* From the extracted cell (make extract, build/run/layout2_extract, 2026-12-23): ML 1.10 fF,
* SML 1.07 fF and ML to SML 0.044 fF a bit, the RWL shield between them counted as ground.
CML ml VSS 13.2f
CSML sml VSS 12.84f
CMLSML ml sml 0.53f

.ends moucam_word
