* moucam search-line driver

.subckt moucam_sldrv SD SL SLB VDD VSS

* invert search data for SL
XI1P sdb SD VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum inverter, 2x PMOS for equal edges
XI1N sdb SD VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* pass search data for SLB
* The always-on pass gate stands in for the inverter delay of the SL path, so SL and SLB switch together.
XT1N SD VDD sdd VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum: matches the inverter delay
XT1P SD VSS sdd VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* drive SL
XSLP SL sdb VDD VDD sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u  $ a line with every XOR output on it settles in 0.8 ns at ss_cold
XSLN SL sdb VSS VSS sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u  $ half the PMOS for equal edges

* drive SLB
XSBP SLB sdd VDD VDD sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u  $ same as the SL driver
XSBN SLB sdd VSS VSS sg13_lv_nmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u  $ half the PMOS for equal edges

.ends moucam_sldrv
