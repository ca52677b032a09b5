* moucam differential match-line sense amplifier

.subckt moucam_dmlsa SEN SENB ML SML KP SP MISMATCH VDD VSS

* search gate: SEARCH = not SENB and not SP and not MISMATCH
XSG1 s1 SENB VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.114p ps=1.88u pd=0.38u  $ 3-high stack: 4x
XSG2 s2 SP s1 VDD sg13_lv_pmos w=0.6u l=0.13u as=0.114p ad=0.114p ps=0.38u pd=0.38u  $ same as XSG1 in the stack
XSG3 search MISMATCH s2 VDD sg13_lv_pmos w=0.6u l=0.13u as=0.114p ad=0.204p ps=0.38u pd=1.88u  $ same as XSG1 in the stack
XSG4 search SENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum: parallel pull-downs of the NOR
XSG5 search SP VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum, as XSG4
XSG6 search MISMATCH VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum, as XSG4
XSB1 searchb search VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ drives the tail gate only
XSB2 searchb search VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum: half the PMOS

* ML charge path
XMP1 x MISMATCH VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.114p ps=1.88u pd=0.38u  $ as wide as MN1: never limits the charge
XMN1 ML search x VSS sg13_lv_nmos w=0.6u l=0.13u as=0.114p ad=0.204p ps=0.38u pd=1.88u  $ 1.2 um outruns SML through one switch and loses the far-bit race

* sensing pair, PMOS only on ML and SML
XMP4 t searchb VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ switch, not a current source: a starved tail steers current to the lower of ML and SML and calls a mismatch a match
XMP2 d ML t VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ match side: trips on ML
XMP3 KP SML t VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ mismatch side: 1.5x the KP sink with SML at 0 V at fs_cold

* match side load
* Each sink is a small switch on SEARCH in series with a long device whose gate sits on VDD,
* which keeps about 10 fF of long-channel gate off the SEARCH node.
XMND d search nd VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.0285p ps=0.98u pd=0.38u  $ minimum switch
XMNDL nd VDD VSS VSS sg13_lv_nmos w=0.15u l=5u as=0.0285p ad=0.051p ps=0.38u pd=0.98u  $ slows the match side: 4 um left 0.15 ns of far-bit race margin in one of five samples at ss_cold
XMPR d SEN VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ restores d during the reset
XMNH d SP VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ holds d low after a match

* mismatch side load and latch
XMN2 KP search n2 VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.0285p ps=0.98u pd=0.38u  $ minimum switch
XMN2L n2 VDD VSS VSS sg13_lv_nmos w=0.15u l=1u as=0.0285p ad=0.051p ps=0.38u pd=0.98u  $ 1.2 um already cuts the far-bit race margin by a quarter or more
* The latch foot opens while SEN is low, so the reset pull-up on KP never fights MN3.
XMN3 KP MISMATCH n3 VSS sg13_lv_nmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.38u pd=1.28u  $ regenerates and holds; 0.3 um pair in series as strong as one minimum device
XMN3F n3 SEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.38u  $ foot: off from SEARCH_EN falling to the end of the reset
XMI1 MISMATCH KP VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ 2x: trips at 0.45 V at fs_cold, 0.3 V below KP at rest
XMI2 MISMATCH KP VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum: keeps the trip point high

* KP keeper
* After a match the keeper current flows on through MP3, the tail node and MP2 into the held d
* node, so it is the word's residual current. The long device is kept at the KP end so that it
* empties into KP, not the supply, when the switch opens on a mismatch.
XMPK kl MISMATCH VDD VDD sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.0285p ps=0.98u pd=0.38u  $ minimum switch: light load on MISMATCH
XMPKL KP VSS kl VDD sg13_lv_pmos w=0.15u l=6u as=0.0285p ad=0.051p ps=0.38u pd=0.98u  $ 0.5 uA at ff_hot, 0.15 uA at ss_cold

* match output: SP = not (MISMATCH or d)
XSP1 p1 MISMATCH VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.057p ps=1.28u pd=0.38u  $ 2x for the two-high stack
XSP2 SP d p1 VDD sg13_lv_pmos w=0.3u l=0.13u as=0.057p ad=0.102p ps=0.38u pd=1.28u  $ same as XSP1 in the stack
XSP3 SP MISMATCH VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum: parallel pull-downs of the NOR
XSP4 SP d VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum, as XSP3

.ends moucam_dmlsa
