* moucam differential match-line sense amplifier

.subckt moucam_dmlsa SEN ML SML KP SP MISMATCH VDD VSS

* search gate: SEARCH = SEN and not SP and not MISMATCH
XSI1 senb SEN VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum inverter, 2x PMOS
XSI2 senb SEN VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSG1 s1 senb VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.114p ps=1.88u pd=0.38u  $ 3-high stack: 4x to reach SEARCH in 0.1 ns
XSG2 s2 SP s1 VDD sg13_lv_pmos w=0.6u l=0.13u as=0.114p ad=0.114p ps=0.38u pd=0.38u
XSG3 search MISMATCH s2 VDD sg13_lv_pmos w=0.6u l=0.13u as=0.114p ad=0.204p ps=0.38u pd=1.88u
XSG4 search senb VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum: parallel pull-downs of the NOR
XSG5 search SP VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSG6 search MISMATCH VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSB1 searchb search VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ drives the tail gate only
XSB2 searchb search VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ML charge path
XMP1 x MISMATCH VDD VDD sg13_lv_pmos w=0.15u l=0.8u as=0.051p ad=0.0285p ps=0.98u pd=0.38u  $ long: limits the charge current so SML lags ML by little
XMN1 ML search x VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.0285p ps=1.28u pd=0.38u

* sensing pair, PMOS only on ML and SML
XMP4 t searchb VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ tail: off once either decision is taken
XMP2 d ML t VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ match side: trips on ML
XMP3 KP SML t VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ mismatch side: trips on SML

* match side load
XMND d search VSS VSS sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ weak sink: sets the ML threshold above the SML one
XMPR d SEN VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMNH d SP VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ holds d low after a match

* mismatch side load and latch
XMN2 KP search VSS VSS sg13_lv_nmos w=0.15u l=0.4u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ stronger than XMND: SML threshold below the ML one
XMN3 KP MISMATCH VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ regenerates and holds; reset pull-up overrides it
XMPK KP MISMATCH VDD VDD sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ weak keeper: must lose to XMN2
XMI1 MISMATCH KP VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ high trip point: fires early on a falling KP
XMI2 MISMATCH KP VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum: keeps the trip point high

* match output: SP = not (MISMATCH or d)
XSP1 p1 MISMATCH VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.38u  $ 2x for the two-high stack
XSP2 SP d p1 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.38u pd=1.28u
XSP3 SP MISMATCH VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum: parallel pull-downs of the NOR
XSP4 SP d VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends moucam_dmlsa
