* moucam write driver

.subckt moucam_wrdrv D WE PRE_N BL BLB VDD VSS

* precharge bitlines
XPBL BL PRE_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ restores 16 fF in the 1.7 ns precharge
XPBB BLB PRE_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ same as the BL precharge

* invert data
XDIP db D VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum inverter, drives two stack gates
XDIN db D VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* pull BL low for a 0
XWBE BL WE nbl VSS sg13_lv_nmos w=0.8u l=0.13u as=0.152p ad=0.272p ps=0.38u pd=2.28u  $ twice the narrowest stack that writes at sf_cold
XWBD nbl db VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.152p ps=2.28u pd=0.38u  $ equal to the WE device of the stack

* pull BLB low for a 1
XWCE BLB WE nblb VSS sg13_lv_nmos w=0.8u l=0.13u as=0.152p ad=0.272p ps=0.38u pd=2.28u  $ same as the BL stack
XWCD nblb D VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.152p ps=2.28u pd=0.38u  $ equal to the WE device of the stack

.ends moucam_wrdrv
