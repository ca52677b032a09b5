* moucam search-line driver

.subckt moucam_sldrv SD SL SLB VDD VSS

* invert search data for SL
XI1P sdb SD VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum inverter, 2x PMOS for equal edges
XI1N sdb SD VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* drive SL
XSLP SL sdb VDD VDD sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u  $ settles a line with every XOR output on it in 0.82 ns at ss_cold
XSLN SL sdb VSS VSS sg13_lv_nmos w=0.35u l=0.13u as=0.119p ad=0.119p ps=1.38u pd=1.38u  $ half the PMOS; the falling edge sets the settling time

* drive SLB straight from SD
* SLB switches one stage before SL. Every cell follows one line only, so the skew costs no
* charge, and SL still settles within its budget.
XSBP SLB SD VDD VDD sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u  $ same as the SL driver
XSBN SLB SD VSS VSS sg13_lv_nmos w=0.35u l=0.13u as=0.119p ad=0.119p ps=1.38u pd=1.38u  $ half the PMOS

.ends moucam_sldrv
