* moucam_core extracted without capacitance
.subckt moucam_core ML SML VDD VSS
X0 ML SML VSS VSS sg13_lv_nmos w=0.4u l=0.13u
.ends moucam_core
