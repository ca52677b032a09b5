moucam match time against the load on node d

.include cells/moucam_core.sp
.include cells/moucam_word.sp
.include benches/array_lines.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.csparam vddc = {vdd}

.subckt bench_inverter in out vdd vss
XP out in vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XN out in vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends bench_inverter

* one column: search-line driver, idle write driver, read bitline held high, column wires
* Each line carries the wire of the other 15 words and about 2.2 fF of their junctions, and SL
* and SLB also their XOR inputs (13.2 fF). Bits 4 to 15 (own=1) add the wire over this word's
* schematic cell, which the extracted core carries itself for bits 0 to 3. The wire per word is
* the extracted cell's (make extract, build/run/layout2_extract, 2026-12-23): SL 1.65, SLB 1.57,
* BL 1.35, BLB 1.27 and RBL 1.47 fF.
.subckt bench_column sd sl slb bl blb rbl vdrv own=0
XSL sd sl slb vdrv 0 moucam_sldrv
XWR 0 0 0 bl blb vdrv 0 moucam_wrdrv
XRD 0 rbl vdrv 0 bench_inverter
CSL sl 0 {15*1.65f + 13.2f + own*1.65f}
CSLB slb 0 {15*1.57f + 13.2f + own*1.57f}
CBL bl 0 {15*1.35f + 2.2f + own*1.35f}
CBLB blb 0 {15*1.27f + 2.2f + own*1.27f}
CRBL rbl 0 {15*1.47f + 2.2f + own*1.47f}
.ends bench_column

VWORD vword 0 {vdd}
VDRV vdrv 0 {vdd}
VENC venc 0 {vdd}

* search the stored word 5A3C once
* MLRST is high from the start, so the cycle begins in the reset.
VEN en_in 0 PWL(0 {vdd} 3n {vdd} 3.08n 0)
VRST rst_in 0 PWL(0 0 2.5n 0 2.58n {vdd})
XIEN en_in search_en vdrv 0 bench_inverter
XIRST rst_in mlrst vdrv 0 bench_inverter
XIWL vdrv wl vdrv 0 bench_inverter
XIRWL vdrv rwl vdrv 0 bench_inverter

* make SEN, SENB and MLRSTB as the array edge does, and load the lines with the other fifteen
* words and the wire down the array
* SEARCH_EN only reaches the control block, about 20 um away.
XCTRL mlrst search_en sen senb mlrstb vdrv 0 moucam_ctrl
XARRAY mlrst mlrstb sen senb vdrv bench_array_words
CEN search_en 0 4f
CWL wl 0 16f
CRWL rwl 0 16f

* add wire capacitance on node d of the sense amplifier, none in the first run and 1 fF in the second
CDWIRE xw.xcore.xsense_d 0 1e-21

* drive the key 5A3C
VSDONE sd_one_in 0 0
VSDZERO sd_zero_in 0 {vdd}
XISDONE sd_one_in sd_one vdrv 0 bench_inverter
XISDZERO sd_zero_in sd_zero vdrv 0 bench_inverter

XC0 sd_zero sl0 slb0 bl0 blb0 rbl0 vdrv bench_column
XC1 sd_zero sl1 slb1 bl1 blb1 rbl1 vdrv bench_column
XC2 sd_one sl2 slb2 bl2 blb2 rbl2 vdrv bench_column
XC3 sd_one sl3 slb3 bl3 blb3 rbl3 vdrv bench_column
XC4 sd_one sl4 slb4 bl4 blb4 rbl4 vdrv bench_column own=1
XC5 sd_one sl5 slb5 bl5 blb5 rbl5 vdrv bench_column own=1
XC6 sd_zero sl6 slb6 bl6 blb6 rbl6 vdrv bench_column own=1
XC7 sd_zero sl7 slb7 bl7 blb7 rbl7 vdrv bench_column own=1
XC8 sd_zero sl8 slb8 bl8 blb8 rbl8 vdrv bench_column own=1
XC9 sd_one sl9 slb9 bl9 blb9 rbl9 vdrv bench_column own=1
XC10 sd_zero sl10 slb10 bl10 blb10 rbl10 vdrv bench_column own=1
XC11 sd_one sl11 slb11 bl11 blb11 rbl11 vdrv bench_column own=1
XC12 sd_one sl12 slb12 bl12 blb12 rbl12 vdrv bench_column own=1
XC13 sd_zero sl13 slb13 bl13 blb13 rbl13 vdrv bench_column own=1
XC14 sd_one sl14 slb14 bl14 blb14 rbl14 vdrv bench_column own=1
XC15 sd_zero sl15 slb15 bl15 blb15 rbl15 vdrv bench_column own=1

XW mlrst mlrstb sen senb mm wl rwl
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ vword 0 moucam_word

* load MM with the encoder's heaviest input, as in the core bench
XE14 e14 mm venc venc venc sg13g2_nand2_1
XE27 e27 mm venc venc venc venc venc sg13g2_nand4_1
XE35 e35 venc 0 mm venc 0 sg13g2_o21ai_1
XE54 e54 mm venc 0 venc 0 sg13g2_a21oi_1
XE55 e55 mm 0 venc 0 sg13g2_nor2_1
CMM mm 0 15.8f

* store 5A3C and a mismatch result in MM, so the first search must pull MM down
.ic v(xw.xcore.xb0_q)=0 v(xw.xcore.xb0_qb)={vdd} v(xw.xcore.xb1_q)=0 v(xw.xcore.xb1_qb)={vdd}
+ v(xw.xcore.xb2_q)={vdd} v(xw.xcore.xb2_qb)=0 v(xw.xcore.xb3_q)={vdd} v(xw.xcore.xb3_qb)=0
+ v(xw.xb4.q)={vdd} v(xw.xb4.qb)=0 v(xw.xb5.q)={vdd} v(xw.xb5.qb)=0 v(xw.xb6.q)=0 v(xw.xb6.qb)={vdd}
+ v(xw.xb7.q)=0 v(xw.xb7.qb)={vdd} v(xw.xb8.q)=0 v(xw.xb8.qb)={vdd} v(xw.xb9.q)={vdd} v(xw.xb9.qb)=0
+ v(xw.xb10.q)=0 v(xw.xb10.qb)={vdd} v(xw.xb11.q)={vdd} v(xw.xb11.qb)=0 v(xw.xb12.q)={vdd} v(xw.xb12.qb)=0
+ v(xw.xb13.q)=0 v(xw.xb13.qb)={vdd} v(xw.xb14.q)={vdd} v(xw.xb14.qb)=0 v(xw.xb15.q)=0 v(xw.xb15.qb)={vdd}
+ v(xw.xcore.xhold_held)={vdd} v(xw.xcore.xhold_qb)=0

.control
set num_threads=1
save v(search_en) v(mm) v(xw.xcore.sp) v(xw.xcore.xsense_d) v(xw.xcore.xhold_held)
+ v(xw.xcore.xb0_q) v(xw.xcore.xb1_q) v(xw.xcore.xb2_q) v(xw.xcore.xb3_q) v(xw.xb4.q) v(xw.xb5.q)
+ v(xw.xb6.q) v(xw.xb7.q) v(xw.xb8.q) v(xw.xb9.q) v(xw.xb10.q) v(xw.xb11.q) v(xw.xb12.q)
+ v(xw.xb13.q) v(xw.xb14.q) v(xw.xb15.q)
let half = vddc/2
let errors = 0
compose data values 0 0 1 1 1 1 0 0 0 1 0 1 1 0 1 0
compose match_ns values 100 100

* time the match with each load on d
let run = 0
foreach load 1e-21 1e-15
  alter cdwire = $load
  let run_end = 0
  tran 20p 8n
  let run_end = time[length(time)-1]
  if run_end < 7.9e-9
    let errors = errors + 1
  end

* check the start state at the first time point
  foreach bit 0 1 2 3
    let level = -1
    let level = v(xw.xcore.xb{$bit}_q)[0]
    if level < -0.5 or (level > half) ne data[$bit]
      let errors = errors + 1
    end
  end
  foreach bit 4 5 6 7 8 9 10 11 12 13 14 15
    let level = -1
    let level = v(xw.xb{$bit}.q)[0]
    if level < -0.5 or (level > half) ne data[$bit]
      let errors = errors + 1
    end
  end
  let level = -1
  let level = v(xw.xcore.xhold_held)[0]
  if level < half
    let errors = errors + 1
  end

* check that the load sits on d, which must start high and fall in the match
  let d_start = -1
  let d_end = 10
  let ten = -1
  let tout = -1
  meas tran d_start find v(xw.xcore.xsense_d) at=2.9n
  meas tran d_end find v(xw.xcore.xsense_d) at=7.9n
  meas tran ten when v(search_en)=$&half rise=1 td=2.6n
  meas tran tout when v(mm)=$&half fall=1 td=$&ten
  if d_start < 0.8*vddc or d_end > 0.1*vddc or ten < 0 or tout < 0
    let errors = errors + 1
  else
    let match_ns[run] = (tout - ten)*1e9
  end
  let this_ns = match_ns[run]
  echo "dmlsa_dload: $load F on d, match $&this_ns ns"
  let run = run + 1
  destroy all
end

let match_ns_free = match_ns[0]
let match_ns_loaded = match_ns[1]
let d_load_ns_per_ff = match_ns[1] - match_ns[0]
if errors > 0
  echo "dmlsa_dload: $&errors checks failed"
  let d_load_ns_per_ff = 100
end
echo "dload_errors = $&errors"
echo "match_ns_free = $&match_ns_free"
echo "match_ns_loaded = $&match_ns_loaded"
echo "d_load_ns_per_ff = $&d_load_ns_per_ff"
.endc

.end
