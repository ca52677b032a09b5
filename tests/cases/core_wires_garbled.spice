* moucam_core with a capacitor that has no value
.subckt moucam_core ML SML VDD VSS
Cw0 ML VSS twelve
.ends moucam_core
