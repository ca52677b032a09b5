moucam core bench

.include cells/moucam_core.sp
.include cells/moucam_word.sp
.include benches/array_lines.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.csparam vddc = {vdd}

.subckt bench_inverter in out vdd vss
XP out in vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XN out in vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends bench_inverter

* one column: search-line driver, write driver, read bitline held high, and the column wires
* The read bitlines are held high as by their precharge, which is on in every search cycle.
* Each line carries the wire of the other 15 words and about 2.2 fF of their junctions, and SL
* and SLB also their XOR inputs (13.2 fF). Bits 4 to 15 (own=1) add the wire over this word's
* schematic cell, which the extracted core carries itself for bits 0 to 3. The wire per word is
* the extracted cell's (make extract, build/run/layout2_extract, 2026-12-23): SL 1.65, SLB 1.57,
* BL 1.35, BLB 1.27 and RBL 1.47 fF.
.subckt bench_column sd d we pre_n bl blb sl slb rbl vdrv own=0
XSL sd sl slb vdrv 0 moucam_sldrv
XWR d we pre_n bl blb vdrv 0 moucam_wrdrv
XRD 0 rbl vdrv 0 bench_inverter
CSL sl 0 {15*1.65f + 13.2f + own*1.65f}
CSLB slb 0 {15*1.57f + 13.2f + own*1.57f}
CBL bl 0 {15*1.35f + 2.2f + own*1.35f}
CBLB blb 0 {15*1.27f + 2.2f + own*1.27f}
CRBL rbl 0 {15*1.47f + 2.2f + own*1.47f}
.ends bench_column

* power the word alone from VWORD
VWORD vword 0 {vdd}
VDRV vdrv 0 {vdd}
VENC venc 0 {vdd}

* drive the controls, each source the complement of its line
* Cycles 0 and 1 write A5C3 and then 5A3C, and cycles 2 to 6 search.
VEN en_in 0 PWL(0 {vdd} 23n {vdd} 23.08n 0 30.5n 0 30.58n {vdd} 33n {vdd} 33.08n 0 40.5n 0 40.58n {vdd}
+ 43n {vdd} 43.08n 0 50.5n 0 50.58n {vdd} 53n {vdd} 53.08n 0 60.5n 0 60.58n {vdd} 63n {vdd} 63.08n 0)
VRST rst_in 0 PULSE({vdd} 0 0.8n 80p 80p 1.62n 10n)
VPRE pre_in 0 PWL(0 {vdd} 2.5n {vdd} 2.58n 0 10.8n 0 10.88n {vdd} 12.5n {vdd} 12.58n 0 20.8n 0 20.88n {vdd})
VWL wl_in 0 PWL(0 {vdd} 3n {vdd} 3.08n 0 6n 0 6.08n {vdd} 13n {vdd} 13.08n 0 16n 0 16.08n {vdd})
XIEN en_in search_en vdrv 0 bench_inverter
XIRST rst_in mlrst vdrv 0 bench_inverter
XIPRE pre_in pre_n vdrv 0 bench_inverter
XIWE wl_in we vdrv 0 bench_inverter
XIWL wl_in wl vdrv 0 bench_inverter
XIRWL vdrv rwl vdrv 0 bench_inverter

* make SEN, SENB and MLRSTB as the array edge does, and load the lines with the other fifteen
* words and the wire down the array
* SEARCH_EN only reaches the control block, about 20 um away.
XCTRL mlrst search_en sen senb mlrstb vdrv 0 moucam_ctrl
XARRAY mlrst mlrstb sen senb vdrv bench_array_words
CEN search_en 0 4f
CWL wl 0 16f
CRWL rwl 0 16f
CPRE pre_n 0 16f
CWE we 0 16f

* drive the search data, each source the complement of its key bit
* Keys by cycle: 5A3D in 0 to 2, 5A3C in 3, DA3C in 4, 5A3C in 5, 5A3D in 6. Bits 1 to 14 never
* change, so one inverter drives the columns that search a 1 and one those that search a 0.
VSDONE sd_one_in 0 0
VSDZERO sd_zero_in 0 {vdd}
XISDONE sd_one_in sd_one vdrv 0 bench_inverter
XISDZERO sd_zero_in sd_zero vdrv 0 bench_inverter
VSD0 sd_in0 0 PWL(0 0 30n 0 30.08n {vdd} 60n {vdd} 60.08n 0)
VSD15 sd_in15 0 PWL(0 {vdd} 40n {vdd} 40.08n 0 50n 0 50.08n {vdd})
XISD0 sd_in0 sd0 vdrv 0 bench_inverter
XISD15 sd_in15 sd15 vdrv 0 bench_inverter

* drive the write data, each source the complement of D: A5C3 in cycle 0, then 5A3C
* One inverter drives the columns that store a 1 and one those that store a 0.
VDONE d_one_in 0 PWL(0 {vdd} 10n {vdd} 10.08n 0)
VDZERO d_zero_in 0 PWL(0 0 10n 0 10.08n {vdd})
XIDONE d_one_in d_one vdrv 0 bench_inverter
XIDZERO d_zero_in d_zero vdrv 0 bench_inverter

* place the 16 columns
XC0 sd0 d_zero we pre_n bl0 blb0 sl0 slb0 rbl0 vdrv bench_column
XC1 sd_zero d_zero we pre_n bl1 blb1 sl1 slb1 rbl1 vdrv bench_column
XC2 sd_one d_one we pre_n bl2 blb2 sl2 slb2 rbl2 vdrv bench_column
XC3 sd_one d_one we pre_n bl3 blb3 sl3 slb3 rbl3 vdrv bench_column
XC4 sd_one d_one we pre_n bl4 blb4 sl4 slb4 rbl4 vdrv bench_column own=1
XC5 sd_one d_one we pre_n bl5 blb5 sl5 slb5 rbl5 vdrv bench_column own=1
XC6 sd_zero d_zero we pre_n bl6 blb6 sl6 slb6 rbl6 vdrv bench_column own=1
XC7 sd_zero d_zero we pre_n bl7 blb7 sl7 slb7 rbl7 vdrv bench_column own=1
XC8 sd_zero d_zero we pre_n bl8 blb8 sl8 slb8 rbl8 vdrv bench_column own=1
XC9 sd_one d_one we pre_n bl9 blb9 sl9 slb9 rbl9 vdrv bench_column own=1
XC10 sd_zero d_zero we pre_n bl10 blb10 sl10 slb10 rbl10 vdrv bench_column own=1
XC11 sd_one d_one we pre_n bl11 blb11 sl11 slb11 rbl11 vdrv bench_column own=1
XC12 sd_one d_one we pre_n bl12 blb12 sl12 slb12 rbl12 vdrv bench_column own=1
XC13 sd_zero d_zero we pre_n bl13 blb13 sl13 slb13 rbl13 vdrv bench_column own=1
XC14 sd_one d_one we pre_n bl14 blb14 sl14 slb14 rbl14 vdrv bench_column own=1
XC15 sd15 d_zero we pre_n bl15 blb15 sl15 slb15 rbl15 vdrv bench_column own=1

* place the word under test
XW mlrst mlrstb sen senb mm wl rwl
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ vword 0 moucam_word

* load MM with the five kit gates on MM8 (u14, u27, u35, u54, u55 of the synthesised encoder),
* which is the heaviest of the sixteen inputs
* Tie each gate's other inputs so that MM switches its output, which is the worst Miller load.
XE14 e14 mm venc venc venc sg13g2_nand2_1
XE27 e27 mm venc venc venc venc venc sg13g2_nand4_1
XE35 e35 venc 0 mm venc 0 sg13g2_o21ai_1
XE54 e54 mm venc 0 venc 0 sg13g2_a21oi_1
XE55 e55 mm 0 venc 0 sg13g2_nor2_1

* add the MM wire, 16 word rows of 4.94 um at 0.2 fF per um
CMM mm 0 15.8f

.control
set num_threads=1
save v(search_en) v(mlrst) v(mm) v(xw.xcore.sp) v(xw.xcore.mismatch) v(xw.xcore.xsense_search) v(xw.ml) v(xw.sml) i(vword)
+ v(xw.xb4.q) v(xw.xb5.q) v(xw.xb6.q) v(xw.xb7.q) v(xw.xb8.q) v(xw.xb9.q) v(xw.xb10.q) v(xw.xb11.q)
+ v(xw.xb12.q) v(xw.xb13.q) v(xw.xb14.q) v(xw.xb15.q)
let run_end = 0
tran 20p 70n
rusage time
let run_end = time[length(time)-1]

* fail every figure if the transient stopped early
if run_end < 69.9e-9
  echo "transient stopped at $&run_end s"
  echo "search_time_ns = 100"
  echo "residual_ua = 1000"
  echo "wrong_decisions = 99"
  echo "extra_edges = 99"
  echo "vk_mv = 1000"
  echo "vd_mv = 1000"
  echo "sp_peak_mv = 1000"
  echo "sml_match_peak_mv = 1000"
  echo "sp_at_search_en_mv = 1000"
  echo "write_errors = 99"
else

* check that each write flipped the cells of bits 4 to 15
* Bits 0 to 3 are left out because they lie in the core, whose nodes get extracted names.
compose data values 0 0 1 1 1 1 0 0 0 1 0 1 1 0 1 0
let write_errors = 0
foreach bit 4 5 6 7 8 9 10 11 12 13 14 15
  let i = $bit
  let first = -1
  let stored = -1
  meas tran first find v(xw.xb{$bit}.q) at=9.9e-9
  meas tran stored find v(xw.xb{$bit}.q) at=19.9e-9
  let want = data[i]*vddc
  if abs(first - vddc + want) > vddc/4 or abs(stored - want) > vddc/4
    let write_errors = write_errors + 1
  end
end

* judge searches 2 to 6
* Search 2 sets MM from an unknown start, so only its decision is judged. Searches 3 to 6 each
* follow the opposite result and are timed from SEARCH_EN to the MM crossing.
let half = vddc/2
let worst_time = 0
let worst_resid = 0
let wrong = 0
let extra = 0
let sp_en = 0
let vk = 1000
let vd = 1000
let sp_peak = 1000
let sml_peak = 0
let t_end = 69.9e-9
foreach k 2 3 4 5 6
  let tk = $k*10e-9
  let mismatch = 1
  if $k = 3 or $k = 5
    let mismatch = 0
  end

* find SEARCH_EN and the decision; a missing one counts as wrong
  let tw = tk + 2.6e-9
  let ten = -1
  meas tran ten when v(search_en)=$&half rise=1 td=$&tw
  if ten < 0
    let wrong = wrong + 1
    let ten = tk + 3e-9
  end
  let tdec = -1
  if mismatch
    meas tran tdec when v(xw.xcore.mismatch)=$&half rise=1 td=$&ten
  else
    meas tran tdec when v(xw.xcore.sp)=$&half rise=1 td=$&ten
  end
  if tdec < 0
    let wrong = wrong + 1
    let tdec = tk + 6e-9
  end
  let decision_ns = (tdec - ten)*1e9

* time MM at the encoder input
  let tout = -1
  if mismatch
    meas tran tout when v(mm)=$&half rise=1 td=$&ten
  else
    meas tran tout when v(mm)=$&half fall=1 td=$&ten
  end
  let search_ns = (tout - ten)*1e9
  if $k > 2
    if tout < 0
      let wrong = wrong + 1
      let search_ns = 100
    end
    if search_ns > worst_time
      let worst_time = search_ns
    end
  else
    let search_ns = 0
  end

* check MM when the decision is final and at the end of the cycle
  let t_final = tk + 6e-9
  let t_last = tk + 10.4e-9
  if t_last > t_end
    let t_last = t_end
  end
  let mm_final = -10
  let mm_last = -10
  meas tran mm_final find v(mm) at=$&t_final
  meas tran mm_last find v(mm) at=$&t_last
  if mm_final < -1 or mm_last < -1
    let wrong = wrong + 1
  else
    if mismatch
      if mm_final < half or mm_last < half
        let wrong = wrong + 1
      end
    else
      if mm_final > half or mm_last > half
        let wrong = wrong + 1
      end
    end
  end

* check the losing side never crossed
  let sp_max = 10
  let mismatch_max = 10
  meas tran sp_max max v(xw.xcore.sp) from=$&ten to=$&t_last
  meas tran mismatch_max max v(xw.xcore.mismatch) from=$&ten to=$&t_last

* SML's peak in a full match, where every match switch is off and SML floats beside the rising ML
  let sml_max = 10
  meas tran sml_max max v(xw.sml) from=$&ten to=$&t_last
  if mismatch = 0 and sml_max*1000 > sml_peak
    let sml_peak = sml_max*1000
  end
  if mismatch
    if sp_max > half
      let wrong = wrong + 1
    end
  else
    if mismatch_max > half
      let wrong = wrong + 1
    end
  end

* record SP at the start and both trip levels
  let sp_start = 10
  meas tran sp_start find v(xw.xcore.sp) at=$&ten
  if sp_start*1000 > sp_en
    let sp_en = sp_start*1000
  end
  let ml_dec = -1
  let sml_dec = -1
  meas tran ml_dec find v(xw.ml) at=$&tdec
  meas tran sml_dec find v(xw.sml) at=$&tdec
  if $k = 3
    let vd = ml_dec*1000
  end
  if $k = 4
    let vk = sml_dec*1000
    let sp_peak = sp_max*1000
  end

* take the word current 2 ns after the decision
  let ta = tdec + 2e-9
  let tb = tdec + 2.2e-9
  let i_word = -1
  meas tran i_word avg i(vword) from=$&ta to=$&tb
  let resid_ua = -i_word*1e6
  if resid_ua <= 0 or tb > t_end
    echo "search $k: no valid word current at $&ta s"
    let resid_ua = 1000
  end
  if resid_ua > worst_resid
    let worst_resid = resid_ua
  end

* count edges between the self-disable and the next reset
  let tsf = -1
  meas tran tsf when v(xw.xcore.xsense_search)=$&half fall=1 td=$&ten
  if tsf < 0
    let extra = extra + 1
    let tsf = tdec
  end
  let ws = tdec + 50e-12
  if tsf > tdec
    let ws = tsf + 50e-12
  end
  let we = tk + 10.75e-9
  if we > t_end
    let we = t_end
  end
  let edges = 0
  let s_hi = 10
  let s_lo = -10
  let p_hi = 10
  let p_lo = -10
  let m_hi = 10
  let m_lo = -10
  meas tran s_hi max v(xw.xcore.xsense_search) from=$&ws to=$&we
  meas tran s_lo min v(xw.xcore.xsense_search) from=$&ws to=$&we
  meas tran p_hi max v(xw.xcore.sp) from=$&ws to=$&we
  meas tran p_lo min v(xw.xcore.sp) from=$&ws to=$&we
  meas tran m_hi max v(xw.xcore.mismatch) from=$&ws to=$&we
  meas tran m_lo min v(xw.xcore.mismatch) from=$&ws to=$&we
  if s_hi > half and s_lo < half
    let edges = edges + 1
  end
  if p_hi > half and p_lo < half
    let edges = edges + 1
  end
  if m_hi > half and m_lo < half
    let edges = edges + 1
  end
  let extra = extra + edges

  if mismatch
    echo "search $k mismatch: decision $&decision_ns ns, mm $&search_ns ns, ml $&ml_dec V, sml $&sml_dec V, sp peak $&sp_max V, mm end $&mm_last V, residual $&resid_ua uA, edges $&edges"
  else
    echo "search $k match: decision $&decision_ns ns, mm $&search_ns ns, ml $&ml_dec V, sml $&sml_dec V, mismatch peak $&mismatch_max V, sml peak $&sml_max V, mm end $&mm_last V, residual $&resid_ua uA, edges $&edges"
  end
end

echo "search_time_ns = $&worst_time"
echo "residual_ua = $&worst_resid"
echo "wrong_decisions = $&wrong"
echo "extra_edges = $&extra"
echo "vk_mv = $&vk"
echo "vd_mv = $&vd"
echo "sp_peak_mv = $&sp_peak"
echo "sml_match_peak_mv = $&sml_peak"
echo "sp_at_search_en_mv = $&sp_en"
echo "write_errors = $&write_errors"
end
.endc

.end
