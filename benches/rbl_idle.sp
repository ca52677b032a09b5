moucam read bitline in a search-only table

* search for 3 us after the writes
* At ff_hot the 16 read stacks of stored ones leak about 9 nA off RBL and the off
* precharge device about 1.6 nA onto it. An RBL of about 18 fF held by neither the
* precharge device nor the keeper would fall about 0.4 V a microsecond and cross the
* sense threshold within 2 us.
.param tidle=3u
.param tstop={160n+tidle}
.csparam vddc={vdd}
.csparam stop={tstop}

.subckt benchbuf A Y VDD VSS
XP1 n A VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XN1 n A VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP2 Y n VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.1u pd=3.1u
XN2 Y n VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends benchbuf

.subckt matchline_reset ML SML VDD VSS
XRM ML VDD VSS VSS sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
XRS SML VDD VSS VSS sg13_lv_nmos w=0.2u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u
CML ML VSS 16f
CSML SML VSS 16f
.ends matchline_reset

* supplies: the read sense on its own
VSENSE vsense 0 {vdd}
VCOL vcol 0 {vdd}
VDRV vdrv 0 {vdd}

* write a 1 into word w in cycle w, then search only
* PRE_N releases for each write and stays low from 160.8 ns to the end of the run.
* The search key toggles every cycle, with the match lines of the column held in reset.
VPRE pre_in 0 PWL(0 0
+ 2.46n 0 2.54n {vdd} 10.76n {vdd} 10.84n 0
+ 12.46n 0 12.54n {vdd} 20.76n {vdd} 20.84n 0
+ 22.46n 0 22.54n {vdd} 30.76n {vdd} 30.84n 0
+ 32.46n 0 32.54n {vdd} 40.76n {vdd} 40.84n 0
+ 42.46n 0 42.54n {vdd} 50.76n {vdd} 50.84n 0
+ 52.46n 0 52.54n {vdd} 60.76n {vdd} 60.84n 0
+ 62.46n 0 62.54n {vdd} 70.76n {vdd} 70.84n 0
+ 72.46n 0 72.54n {vdd} 80.76n {vdd} 80.84n 0
+ 82.46n 0 82.54n {vdd} 90.76n {vdd} 90.84n 0
+ 92.46n 0 92.54n {vdd} 100.76n {vdd} 100.84n 0
+ 102.46n 0 102.54n {vdd} 110.76n {vdd} 110.84n 0
+ 112.46n 0 112.54n {vdd} 120.76n {vdd} 120.84n 0
+ 122.46n 0 122.54n {vdd} 130.76n {vdd} 130.84n 0
+ 132.46n 0 132.54n {vdd} 140.76n {vdd} 140.84n 0
+ 142.46n 0 142.54n {vdd} 150.76n {vdd} 150.84n 0
+ 152.46n 0 152.54n {vdd} 160.76n {vdd} 160.84n 0)
VWE we_in 0 PWL(0 0
+ 2.96n 0 3.04n {vdd} 5.96n {vdd} 6.04n 0
+ 12.96n 0 13.04n {vdd} 15.96n {vdd} 16.04n 0
+ 22.96n 0 23.04n {vdd} 25.96n {vdd} 26.04n 0
+ 32.96n 0 33.04n {vdd} 35.96n {vdd} 36.04n 0
+ 42.96n 0 43.04n {vdd} 45.96n {vdd} 46.04n 0
+ 52.96n 0 53.04n {vdd} 55.96n {vdd} 56.04n 0
+ 62.96n 0 63.04n {vdd} 65.96n {vdd} 66.04n 0
+ 72.96n 0 73.04n {vdd} 75.96n {vdd} 76.04n 0
+ 82.96n 0 83.04n {vdd} 85.96n {vdd} 86.04n 0
+ 92.96n 0 93.04n {vdd} 95.96n {vdd} 96.04n 0
+ 102.96n 0 103.04n {vdd} 105.96n {vdd} 106.04n 0
+ 112.96n 0 113.04n {vdd} 115.96n {vdd} 116.04n 0
+ 122.96n 0 123.04n {vdd} 125.96n {vdd} 126.04n 0
+ 132.96n 0 133.04n {vdd} 135.96n {vdd} 136.04n 0
+ 142.96n 0 143.04n {vdd} 145.96n {vdd} 146.04n 0
+ 152.96n 0 153.04n {vdd} 155.96n {vdd} 156.04n 0)
VWL0 wl_in0 0 PWL(0 0 2.96n 0 3.04n {vdd} 5.96n {vdd} 6.04n 0)
VWL1 wl_in1 0 PWL(0 0 12.96n 0 13.04n {vdd} 15.96n {vdd} 16.04n 0)
VWL2 wl_in2 0 PWL(0 0 22.96n 0 23.04n {vdd} 25.96n {vdd} 26.04n 0)
VWL3 wl_in3 0 PWL(0 0 32.96n 0 33.04n {vdd} 35.96n {vdd} 36.04n 0)
VWL4 wl_in4 0 PWL(0 0 42.96n 0 43.04n {vdd} 45.96n {vdd} 46.04n 0)
VWL5 wl_in5 0 PWL(0 0 52.96n 0 53.04n {vdd} 55.96n {vdd} 56.04n 0)
VWL6 wl_in6 0 PWL(0 0 62.96n 0 63.04n {vdd} 65.96n {vdd} 66.04n 0)
VWL7 wl_in7 0 PWL(0 0 72.96n 0 73.04n {vdd} 75.96n {vdd} 76.04n 0)
VWL8 wl_in8 0 PWL(0 0 82.96n 0 83.04n {vdd} 85.96n {vdd} 86.04n 0)
VWL9 wl_in9 0 PWL(0 0 92.96n 0 93.04n {vdd} 95.96n {vdd} 96.04n 0)
VWL10 wl_in10 0 PWL(0 0 102.96n 0 103.04n {vdd} 105.96n {vdd} 106.04n 0)
VWL11 wl_in11 0 PWL(0 0 112.96n 0 113.04n {vdd} 115.96n {vdd} 116.04n 0)
VWL12 wl_in12 0 PWL(0 0 122.96n 0 123.04n {vdd} 125.96n {vdd} 126.04n 0)
VWL13 wl_in13 0 PWL(0 0 132.96n 0 133.04n {vdd} 135.96n {vdd} 136.04n 0)
VWL14 wl_in14 0 PWL(0 0 142.96n 0 143.04n {vdd} 145.96n {vdd} 146.04n 0)
VWL15 wl_in15 0 PWL(0 0 152.96n 0 153.04n {vdd} 155.96n {vdd} 156.04n 0)
VSD sd_in 0 PULSE(0 {vdd} 169.96n 80p 80p 9.92n 20n)
XBPRE pre_in pre_n vdrv 0 benchbuf
XBWE we_in we vdrv 0 benchbuf
XBD vdrv d vdrv 0 benchbuf
XBSD sd_in sd vdrv 0 benchbuf
XBRWL 0 rwl vdrv 0 benchbuf
XBWL0 wl_in0 wl0 vdrv 0 benchbuf
XBWL1 wl_in1 wl1 vdrv 0 benchbuf
XBWL2 wl_in2 wl2 vdrv 0 benchbuf
XBWL3 wl_in3 wl3 vdrv 0 benchbuf
XBWL4 wl_in4 wl4 vdrv 0 benchbuf
XBWL5 wl_in5 wl5 vdrv 0 benchbuf
XBWL6 wl_in6 wl6 vdrv 0 benchbuf
XBWL7 wl_in7 wl7 vdrv 0 benchbuf
XBWL8 wl_in8 wl8 vdrv 0 benchbuf
XBWL9 wl_in9 wl9 vdrv 0 benchbuf
XBWL10 wl_in10 wl10 vdrv 0 benchbuf
XBWL11 wl_in11 wl11 vdrv 0 benchbuf
XBWL12 wl_in12 wl12 vdrv 0 benchbuf
XBWL13 wl_in13 wl13 vdrv 0 benchbuf
XBWL14 wl_in14 wl14 vdrv 0 benchbuf
XBWL15 wl_in15 wl15 vdrv 0 benchbuf

* rest of each row: 15 cells of gate and 16 um of wire
CWL0 wl0 0 25f
CWL1 wl1 0 25f
CWL2 wl2 0 25f
CWL3 wl3 0 25f
CWL4 wl4 0 25f
CWL5 wl5 0 25f
CWL6 wl6 0 25f
CWL7 wl7 0 25f
CWL8 wl8 0 25f
CWL9 wl9 0 25f
CWL10 wl10 0 25f
CWL11 wl11 0 25f
CWL12 wl12 0 25f
CWL13 wl13 0 25f
CWL14 wl14 0 25f
CWL15 wl15 0 25f

* every read word line, held low by one driver
CRWL rwl 0 400f

* column periphery
XSL sd sl slb vdrv 0 moucam_sldrv
XWR d we pre_n bl blb vdrv 0 moucam_wrdrv
XRD pre_n rbl q vsense 0 moucam_rdsense
XQ q q_next vdrv 0 benchbuf
CQ q 0 5f

* column wire, 0.8 fF a word
CSL sl 0 12.8f
CSLB slb 0 12.8f
CBL bl 0 12.8f
CBLB blb 0 12.8f
CRBL rbl 0 12.8f

* one column of 16 words
XBIT0 bl blb wl0 sl slb ml0 sml0 rwl rbl vcol 0 moucam_cell
XBIT1 bl blb wl1 sl slb ml1 sml1 rwl rbl vcol 0 moucam_cell
XBIT2 bl blb wl2 sl slb ml2 sml2 rwl rbl vcol 0 moucam_cell
XBIT3 bl blb wl3 sl slb ml3 sml3 rwl rbl vcol 0 moucam_cell
XBIT4 bl blb wl4 sl slb ml4 sml4 rwl rbl vcol 0 moucam_cell
XBIT5 bl blb wl5 sl slb ml5 sml5 rwl rbl vcol 0 moucam_cell
XBIT6 bl blb wl6 sl slb ml6 sml6 rwl rbl vcol 0 moucam_cell
XBIT7 bl blb wl7 sl slb ml7 sml7 rwl rbl vcol 0 moucam_cell
XBIT8 bl blb wl8 sl slb ml8 sml8 rwl rbl vcol 0 moucam_cell
XBIT9 bl blb wl9 sl slb ml9 sml9 rwl rbl vcol 0 moucam_cell
XBIT10 bl blb wl10 sl slb ml10 sml10 rwl rbl vcol 0 moucam_cell
XBIT11 bl blb wl11 sl slb ml11 sml11 rwl rbl vcol 0 moucam_cell
XBIT12 bl blb wl12 sl slb ml12 sml12 rwl rbl vcol 0 moucam_cell
XBIT13 bl blb wl13 sl slb ml13 sml13 rwl rbl vcol 0 moucam_cell
XBIT14 bl blb wl14 sl slb ml14 sml14 rwl rbl vcol 0 moucam_cell
XBIT15 bl blb wl15 sl slb ml15 sml15 rwl rbl vcol 0 moucam_cell

XML0 ml0 sml0 vdrv 0 matchline_reset
XML1 ml1 sml1 vdrv 0 matchline_reset
XML2 ml2 sml2 vdrv 0 matchline_reset
XML3 ml3 sml3 vdrv 0 matchline_reset
XML4 ml4 sml4 vdrv 0 matchline_reset
XML5 ml5 sml5 vdrv 0 matchline_reset
XML6 ml6 sml6 vdrv 0 matchline_reset
XML7 ml7 sml7 vdrv 0 matchline_reset
XML8 ml8 sml8 vdrv 0 matchline_reset
XML9 ml9 sml9 vdrv 0 matchline_reset
XML10 ml10 sml10 vdrv 0 matchline_reset
XML11 ml11 sml11 vdrv 0 matchline_reset
XML12 ml12 sml12 vdrv 0 matchline_reset
XML13 ml13 sml13 vdrv 0 matchline_reset
XML14 ml14 sml14 vdrv 0 matchline_reset
XML15 ml15 sml15 vdrv 0 matchline_reset

* start every cell at 0, the complement of the 1 it is written with
* A stored 1 turns on the lower device of every read stack, which is the most
* leakage that the column can put on RBL.
.ic v(xbit0.q)=0 v(xbit0.qb)={vdd} v(xbit1.q)=0 v(xbit1.qb)={vdd} v(xbit2.q)=0 v(xbit2.qb)={vdd} v(xbit3.q)=0 v(xbit3.qb)={vdd}
+ v(xbit4.q)=0 v(xbit4.qb)={vdd} v(xbit5.q)=0 v(xbit5.qb)={vdd} v(xbit6.q)=0 v(xbit6.qb)={vdd} v(xbit7.q)=0 v(xbit7.qb)={vdd}
+ v(xbit8.q)=0 v(xbit8.qb)={vdd} v(xbit9.q)=0 v(xbit9.qb)={vdd} v(xbit10.q)=0 v(xbit10.qb)={vdd} v(xbit11.q)=0 v(xbit11.qb)={vdd}
+ v(xbit12.q)=0 v(xbit12.qb)={vdd} v(xbit13.q)=0 v(xbit13.qb)={vdd} v(xbit14.q)=0 v(xbit14.qb)={vdd} v(xbit15.q)=0 v(xbit15.qb)={vdd}

.control
set num_threads=1
save v(rbl) v(q) i(vsense)
+ v(xbit0.q) v(xbit1.q) v(xbit2.q) v(xbit3.q) v(xbit4.q) v(xbit5.q) v(xbit6.q) v(xbit7.q)
+ v(xbit8.q) v(xbit9.q) v(xbit10.q) v(xbit11.q) v(xbit12.q) v(xbit13.q) v(xbit14.q) v(xbit15.q)
echo "rbl_idle: writing 16 words, then searching for 3 us"
tran 10p $&stop 0 1n
echo "rbl_idle: measuring"

let low = 0.1*vddc
let high = 0.9*vddc
let errors = 0

* check the start state and each write
foreach word 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let q_start = 99
  let q_written = -1
  let t_written = $word*10e-9 + 9.5e-9
  meas tran q_start find v(xbit{$word}.q) at=0
  meas tran q_written find v(xbit{$word}.q) at=$&t_written
  if q_start > low | q_written < high
    let errors = errors + 1
    echo "rbl_idle: word $word started at $&q_start V and was written to $&q_written V"
  end
end

* take RBL over the search-only time and the sense current at its end
let t_idle = 162e-9
let t_last = stop - 200e-9
let rbl_min = -1
let rbl_end = -1
let i_sense = -1
meas tran rbl_min min v(rbl) from=$&t_idle to=$&stop
meas tran rbl_end find v(rbl) at=$&stop
meas tran i_sense avg i(vsense) from=$&t_last to=$&stop
let sense_idle_ua = -1e6*i_sense

echo "errors = $&errors"
echo "rbl_idle_min_v = $&rbl_min"
echo "rbl_idle_end_v = $&rbl_end"
echo "sense_idle_ua = $&sense_idle_ua"
.endc

.end
