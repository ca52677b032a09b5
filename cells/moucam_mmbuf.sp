* moucam MISMATCH hold stage

.subckt moucam_mmbuf MISMATCH SP MM VDD VSS

* SR latch: set on MISMATCH, clear on SP
XLA1 a1 SP VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.38u  $ 2x for the two-high stack
XLA2 held qb a1 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.38u pd=1.28u
XLA3 held SP VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum: latch node only
XLA4 held qb VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XLB1 b1 MISMATCH VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.38u  $ 2x for the two-high stack
XLB2 qb held b1 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.38u pd=1.28u
XLB3 qb MISMATCH VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum: MISMATCH sets the latch
XLB4 qb held VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* output buffer into the encoder input and its wire
XBF1 mmb held VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ first buffer stage, 2x PMOS
XBF2 mmb held VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XBF3 MM mmb VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ 2x: about 10 fF of wire and gate
XBF4 MM mmb VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ half the PMOS for equal edges

.ends moucam_mmbuf
