* moucam testbench parts: input driver and array loads

* input driver of the macro testbench: two inverters from an 80 ps source edge
.subckt benchbuf A Y VDD VSS
XP1 n A VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XN1 n A VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP2 Y n VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.1u pd=3.1u
XN2 Y n VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends benchbuf

* the other fifteen words of the array on MLRST, MLRSTB, SEN and SENB, with the lines' wire
* Each word pin is the small-signal capacitance that the model's block testbench measures on the
* extracted word at 10 to 90% of VDD (run build/run/b16_model_macro_fix1): SENB 2.35, MLRST
* 1.30, MLRSTB 1.43 and SEN 3.78 fF, within 0.1 fF at every corner. Fifteen extracted cores in
* their place, each mismatching at bit 0, made the search 4 to 14 ps slower at tt, ss_cold and
* fs_cold and took five times the CPU time (lab runs build/run/b16_core_15cores_klu, b16_core_15).
.subckt bench_array_words MLRST MLRSTB SEN SENB VDD
CMLRST MLRST 0 {15*1.30f + 15.8f}
CMLRSTB MLRSTB 0 {15*1.43f + 15.8f}
CSEN SEN 0 {15*3.78f + 15.8f}
CSENB SENB 0 {15*2.35f + 15.8f}
.ends bench_array_words
