* moucam differential match-line sense amplifier

.subckt moucam_dmlsa SEN SENB ML SML KP SP MISMATCH VDD VSS

* search gate: SEARCH = not SENB and not SP and not MISMATCH
XSG1 s1 SENB VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.114p ps=1.88u pd=0.38u  $ 3-high stack: 4x
XSG2 s2 SP s1 VDD sg13_lv_pmos w=0.6u l=0.13u as=0.114p ad=0.114p ps=0.38u pd=0.38u  $ same as XSG1 in the stack
XSG3 search MISMATCH s2 VDD sg13_lv_pmos w=0.6u l=0.13u as=0.114p ad=0.204p ps=0.38u pd=1.88u  $ same as XSG1 in the stack
XSG4 search SENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum: parallel pull-downs of the NOR
XSG5 search SP VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum, as XSG4
XSG6 search MISMATCH VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum, as XSG4
XSB1 searchb search VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ drives the two tail gates only
XSB2 searchb search VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum: half the PMOS

* ML charge path
XMP1 x MISMATCH VDD VDD sg13_lv_pmos w=0.9u l=0.13u as=0.306p ad=0.171p ps=2.48u pd=0.38u  $ as wide as MN1: never limits the charge
XMN1 ML search x VSS sg13_lv_nmos w=0.9u l=0.13u as=0.171p ad=0.306p ps=0.38u pd=2.48u  $ 0.9 um: ML reaches the match trip 0.5 ns sooner at sf, 1.0 V, 85 C on the extracted core; the 1.2 um MISMATCH inverter keeps the far-bit race

* sensing pair, PMOS only on ML and SML, each half with its own tail switch
* The halves share no tail node, because after a match the shared node let KP drain
* through MP3 and MP2 into the held d node, until the MISMATCH inverter drew 4 uA at ff_hot.
XMP4 t searchb VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ switch, not a current source: a starved tail steers current to the lower of ML and SML
XMP4K tk searchb VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ 0.3 um leaves MP3 only 1.16x the KP sink at fs_cold
XMP2 d ML t VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ match side: 2x, so that the d sink can be 4x its first-cut current and d falls fast
XMP3 KP SML tk VDD sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u  $ mismatch side: 1.5x wider with the 1.5x KP sink, which holds the ratio against the sink and lets KP fall sooner

* match side load
* Each sink is a small switch on SEARCH in series with a long device whose gate sits on VDD,
* which keeps the long-channel gate off the SEARCH node.
XMND d search nd VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.0285p ps=0.98u pd=0.38u  $ minimum switch
XMNDL nd VDD VSS VSS sg13_lv_nmos w=0.15u l=1.2u as=0.0285p ad=0.051p ps=0.38u pd=0.98u  $ sets V_D with MP2; twice MP2 and this sink cut the d load delay by a third for 86 fJ a search
XMPR d SEN VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ restores d during the reset
XMNH d SP VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ holds d low after a match

* mismatch side load and latch
XMN2 KP search n2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.0285p ps=0.98u pd=0.38u  $ minimum switch
XMN2L n2 VDD VSS VSS sg13_lv_nmos w=0.15u l=0.45u as=0.0285p ad=0.051p ps=0.38u pd=0.98u  $ 0.45 um: KP falls soon enough to win the far-bit race over the cold mismatch samples; MP3 is still about 1.2x this sink at fs_cold
* The latch foot opens while SEN is low, so the reset pull-up on KP never fights MN3.
XMN3 KP MISMATCH n3 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.38u pd=1.28u  $ regenerates and holds; 0.3 um pair in series as strong as one minimum device
XMN3F n3 SEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.38u  $ foot: off from SEARCH_EN falling to the end of the reset
XMI1 MISMATCH KP VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ 8x: with the 0.9 um MN1, SP peaks 80 mV lower in the far-bit race at tt, -20 C than with 4x
XMI2 MISMATCH KP VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum: keeps the trip point high

* After a match KP floats near VDD with no keeper. Only off-state leakage moves it, well
* under 1 mV/ns at ff_hot, and the long keeper's channel slowed KP in every mismatch.

* match output: SP = not (MISMATCH or d)
XSP1 p1 MISMATCH VDD VDD sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.0855p ps=1.58u pd=0.38u  $ 3x: 0.6 um raised SP too soon in the far-bit race, 0.3 um left the match 0.25 ns slower at sf, 1.0 V, 85 C
XSP2 SP d p1 VDD sg13_lv_pmos w=0.45u l=0.13u as=0.0855p ad=0.153p ps=0.38u pd=1.58u  $ same as XSP1 in the stack
XSP3 SP MISMATCH VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum: parallel pull-downs of the NOR
XSP4 SP d VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum, as XSP3

.ends moucam_dmlsa
