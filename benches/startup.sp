moucam start-up with the sense latch set wrong

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include build/moucam_encoder.sp
.include cells/moucam_core.sp
.include cells/moucam_word.sp
.include benches/array_lines.sp

.param tramp=200n
.param c0={tramp+10n} c1={c0+10n} c2={c0+20n} c3={c0+30n} c4={c0+40n} c5={c0+50n} c6={c0+60n} c7={c0+70n}
.param c8={c0+80n} c9={c0+90n} c10={c0+100n}
.csparam vddc={vdd}
.csparam cycle0={c0}

* one column: search-line driver, write driver and read sense, each behind a bench buffer
* Each line carries the wire of the other 15 words and about 2.2 fF of their junctions, and SL
* and SLB also their XOR inputs (13.2 fF). Bits 4 to 15 (own=1) add the wire over this word's
* schematic cell, which the extracted core carries itself for bits 0 to 3. The wire per word is
* the extracted cell's (make extract, build/run/layout2_extract, 2026-12-23): SL 1.65, SLB 1.57,
* BL 1.35, BLB 1.27 and RBL 1.47 fF.
.subckt bench_column sd_src d_src we pre_n sl slb bl blb rbl q vdrv own=0
XBSD sd_src sd vdrv 0 benchbuf
XSL sd sl slb vdrv 0 moucam_sldrv
XBD d_src d vdrv 0 benchbuf
XWR d we pre_n bl blb vdrv 0 moucam_wrdrv
XRD pre_n rbl q vdrv 0 moucam_rdsense
CSL sl 0 {15*1.65f + 13.2f + own*1.65f}
CSLB slb 0 {15*1.57f + 13.2f + own*1.57f}
CBL bl 0 {15*1.35f + 2.2f + own*1.35f}
CBLB blb 0 {15*1.27f + 2.2f + own*1.27f}
CRBL rbl 0 {15*1.47f + 2.2f + own*1.47f}
CQ q 0 5f
.ends bench_column

* ramp every supply from 0 V in 200 ns, the word on its own
* The latch state that the ramp leaves is forced and measured before each reset, so the
* ramp rate changes nothing that is judged. A 1 us ramp took 13 s more CPU time. Inputs
* that are high at power-up follow the ramp through rail.
VWORD vword 0 PWL(0 0 {tramp} {vdd})
VDRV vdrv 0 PWL(0 0 {tramp} {vdd})
VENC venc 0 PWL(0 0 {tramp} {vdd})
VRAIL rail 0 PWL(0 0 {tramp} {vdd})

* write the complement, then 5A3C, with MLRST held low
VPRE pre_in 0 PWL(0 0 {c0+2.46n} 0 {c0+2.54n} {vdd} {c1+0.76n} {vdd} {c1+0.84n} 0
+ {c1+2.46n} 0 {c1+2.54n} {vdd} {c2+0.76n} {vdd} {c2+0.84n} 0)
VWE we_in 0 PWL(0 0 {c0+2.96n} 0 {c0+3.04n} {vdd} {c0+5.96n} {vdd} {c0+6.04n} 0
+ {c1+2.96n} 0 {c1+3.04n} {vdd} {c1+5.96n} {vdd} {c1+6.04n} 0)
VDRISE d_rise 0 PWL(0 0 {c1-0.04n} 0 {c1+0.04n} {vdd})
VDFALL d_fall 0 PWL(0 0 {tramp} {vdd} {c1-0.04n} {vdd} {c1+0.04n} 0)
XBPRE pre_in pre_n vdrv 0 benchbuf
XBWE we_in we vdrv 0 benchbuf
XBWL we_in wl vdrv 0 benchbuf
XBRWL 0 rwl vdrv 0 benchbuf
CWL wl 0 16f

* phase 1: raise SEARCH_EN with no reset, then hold it through an 11.5 ns MLRST pulse
* SEARCH_EN stays high when MLRST falls, so a search of DA3C starts at once. The
* cycles after it are normal: a match on 5A3C in cycle 4, then a mismatch at bit 15.
* phase 2: after the reset in cycle 6, SEARCH_EN rises late while the latched match is set,
* and the second overlap runs from 5.5 ns in cycle 6 to 7.0 ns in cycle 7. The search of
* 5A3C that starts when it ends is not judged. Cycle 8 searches DA3C and cycle 9 5A3C.
VEN en_in 0 PWL(0 0 {c2+2.96n} 0 {c2+3.04n} {vdd} {c4+0.46n} {vdd} {c4+0.54n} 0
+ {c4+2.96n} 0 {c4+3.04n} {vdd} {c5+0.46n} {vdd} {c5+0.54n} 0
+ {c5+2.96n} 0 {c5+3.04n} {vdd} {c6+0.46n} {vdd} {c6+0.54n} 0
+ {c6+3.96n} 0 {c6+4.04n} {vdd} {c8+0.46n} {vdd} {c8+0.54n} 0
+ {c8+2.96n} 0 {c8+3.04n} {vdd} {c9+0.46n} {vdd} {c9+0.54n} 0
+ {c9+2.96n} 0 {c9+3.04n} {vdd} {c10+0.46n} {vdd} {c10+0.54n} 0)
VRST rst_in 0 PWL(0 0 {c2+5.46n} 0 {c2+5.54n} {vdd} {c3+6.96n} {vdd} {c3+7.04n} 0
+ {c4+0.76n} 0 {c4+0.84n} {vdd} {c4+2.46n} {vdd} {c4+2.54n} 0
+ {c5+0.76n} 0 {c5+0.84n} {vdd} {c5+2.46n} {vdd} {c5+2.54n} 0
+ {c6+0.76n} 0 {c6+0.84n} {vdd} {c6+2.46n} {vdd} {c6+2.54n} 0
+ {c6+5.46n} 0 {c6+5.54n} {vdd} {c7+6.96n} {vdd} {c7+7.04n} 0
+ {c8+0.76n} 0 {c8+0.84n} {vdd} {c8+2.46n} {vdd} {c8+2.54n} 0
+ {c9+0.76n} 0 {c9+0.84n} {vdd} {c9+2.46n} {vdd} {c9+2.54n} 0
+ {c10+0.76n} 0 {c10+0.84n} {vdd} {c10+2.46n} {vdd} {c10+2.54n} 0)
XBEN en_in search_en vdrv 0 benchbuf
XBRST rst_in mlrst vdrv 0 benchbuf

* make SEN, SENB and MLRSTB as the array edge does, and load the lines with the other fifteen
* words and the wire down the array, as in the core bench
XCTRL mlrst search_en sen senb mlrstb vdrv 0 moucam_ctrl
XARRAY mlrst mlrstb sen senb vdrv bench_array_words
CEN search_en 0 4f

* key DA3C until c4, 5A3C in c4, DA3C in c5 and c6, 5A3C in c7 so that the search after the
* second overlap agrees with the wrong state, DA3C in c8, 5A3C in c9
VSD15 sd15_in 0 PWL(0 0 {tramp} {vdd} {c4-0.04n} {vdd} {c4+0.04n} 0 {c5-0.04n} 0 {c5+0.04n} {vdd}
+ {c7-0.04n} {vdd} {c7+0.04n} 0 {c8-0.04n} 0 {c8+0.04n} {vdd} {c9-0.04n} {vdd} {c9+0.04n} 0
+ {c10-0.04n} 0 {c10+0.04n} {vdd})

* place the 16 columns, each with its search-data and write-data buffers
XC0 0 d_fall we pre_n sl0 slb0 bl0 blb0 rbl0 q0 vdrv bench_column
XC1 0 d_fall we pre_n sl1 slb1 bl1 blb1 rbl1 q1 vdrv bench_column
XC2 rail d_rise we pre_n sl2 slb2 bl2 blb2 rbl2 q2 vdrv bench_column
XC3 rail d_rise we pre_n sl3 slb3 bl3 blb3 rbl3 q3 vdrv bench_column
XC4 rail d_rise we pre_n sl4 slb4 bl4 blb4 rbl4 q4 vdrv bench_column own=1
XC5 rail d_rise we pre_n sl5 slb5 bl5 blb5 rbl5 q5 vdrv bench_column own=1
XC6 0 d_fall we pre_n sl6 slb6 bl6 blb6 rbl6 q6 vdrv bench_column own=1
XC7 0 d_fall we pre_n sl7 slb7 bl7 blb7 rbl7 q7 vdrv bench_column own=1
XC8 0 d_fall we pre_n sl8 slb8 bl8 blb8 rbl8 q8 vdrv bench_column own=1
XC9 rail d_rise we pre_n sl9 slb9 bl9 blb9 rbl9 q9 vdrv bench_column own=1
XC10 0 d_fall we pre_n sl10 slb10 bl10 blb10 rbl10 q10 vdrv bench_column own=1
XC11 rail d_rise we pre_n sl11 slb11 bl11 blb11 rbl11 q11 vdrv bench_column own=1
XC12 rail d_rise we pre_n sl12 slb12 bl12 blb12 rbl12 q12 vdrv bench_column own=1
XC13 0 d_fall we pre_n sl13 slb13 bl13 blb13 rbl13 q13 vdrv bench_column own=1
XC14 rail d_rise we pre_n sl14 slb14 bl14 blb14 rbl14 q14 vdrv bench_column own=1
XC15 sd15_in d_fall we pre_n sl15 slb15 bl15 blb15 rbl15 q15 vdrv bench_column own=1

* word under test, at encoder input 8
XW mlrst mlrstb sen senb mm wl rwl
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ vword 0 moucam_word

* MM wire, 16 word rows of 4.94 um at 0.2 fF per um
CMM mm 0 15.8f

* encoder, with the other fifteen words mismatching
VCLK clk_in 0 PULSE(0 {vdd} {c0-0.04n} 80p 80p 4.92n 10n)
VRSTN rstn_in 0 PWL(0 0 {c0+4.96n} 0 {c0+5.04n} {vdd})
XBCLK clk_in clk venc 0 benchbuf
XBRSTN rstn_in rst_n venc 0 benchbuf
XBENC rstn_in en venc 0 benchbuf
XBTIE rail mm_other venc 0 benchbuf
Xencoder clk rst_n en mm_other mm_other mm_other mm_other mm_other mm_other mm_other mm_other
+ mm mm_other mm_other mm_other mm_other mm_other mm_other mm_other
+ addr0 addr1 addr2 addr3 hit multi_hit venc 0 moucam_encoder
CADDR0 addr0 0 5f
CADDR1 addr1 0 5f
CADDR2 addr2 0 5f
CADDR3 addr3 0 5f
CHIT hit 0 5f
CMHIT multi_hit 0 5f

* hold KP low from the ramp until SEN first rises, so MISMATCH and MM come up set
* No .ic can set a high level at a 0 V supply, so a bench device pulls KP low. The
* DMLSA latch only closes while SEN is high (its foot is gated by SEN), so the device
* stays on until 1 ns after SEARCH_EN first rises with no reset before it. The latch
* then holds the wrong state by itself until the overlapping reset. The long channel
* keeps the device's leakage on KP negligible. If KP loses its name, this device lands
* on a new floating node instead, and the check of MISMATCH before the reset fails.
VUPSET upset_in 0 PWL(0 0 {tramp} {vdd} {c2+3.96n} {vdd} {c2+4.04n} 0)
XBUPSET upset_in upset vdrv 0 benchbuf
XUPSET xw.xcore.kp upset 0 0 sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* set the latched match in cycle 6: d pulled low, so SP rises and MM falls, and KP held high
* SEN is low from the end of the reset until SEARCH_EN rises 1.5 ns later, so the d device
* must beat the d restore device, which is why it is short. SP is then high, so SEN starts
* no search. With ML and SML at 0 V, MP2 and MP3 drain KP into d, which at ff_hot flips the
* latch to a mismatch, so a second device holds KP up. Both release 0.3 ns before MLRST
* rises, and the state is measured just before that edge. If d or KP loses its name, its
* device lands on a floating node and the check of SP or MISMATCH fails.
VUPSETD upsetd_in 0 PWL(0 0 {c6+2.56n} 0 {c6+2.64n} {vdd} {c6+5.16n} {vdd} {c6+5.24n} 0)
XBUPSETD upsetd_in upsetd vdrv 0 benchbuf
XUPSETD xw.xcore.xsense_d upsetd 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
VUPSETK upsetk_in 0 PWL(0 0 {tramp} {vdd} {c6+2.56n} {vdd} {c6+2.64n} 0 {c6+5.16n} 0 {c6+5.24n} {vdd})
XBUPSETK upsetk_in upsetk vdrv 0 benchbuf
XUPSETK xw.xcore.kp upsetk vdrv vdrv sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

.control
set num_threads=1
save i(vword) v(search_en) v(mlrst) v(mm) v(hit) v(multi_hit) v(addr0) v(addr1) v(addr2) v(addr3)
+ v(xw.xcore.kp) v(xw.xcore.mismatch) v(xw.xcore.sp) v(xw.xcore.xsense_d) v(sen) v(xw.xcore.xsense_search)
+ v(xw.ml) v(xw.sml)
+ v(xw.xcore.xb0_q) v(xw.xcore.xb1_q) v(xw.xcore.xb2_q) v(xw.xcore.xb3_q)
+ v(xw.xb4.q) v(xw.xb5.q) v(xw.xb6.q) v(xw.xb7.q) v(xw.xb8.q) v(xw.xb9.q)
+ v(xw.xb10.q) v(xw.xb11.q) v(xw.xb12.q) v(xw.xb13.q) v(xw.xb14.q) v(xw.xb15.q)
let c0 = cycle0
let tstop = c0 + 102.5e-9
echo "startup: ramping the supply and running 11 cycles"
* cap the step at 1 ns, not the 10 ps output step
* A 50 ps cap made the ramp alone take six minutes. A 0.1 ns cap gave the same
* figures within 10 ps and 0.3 uA at tt.
tran 10p $&tstop 0 1n
echo "startup: measuring"

let half = vddc/2
let high = 0.9*vddc
let low = 0.1*vddc
let errors = 0

* check that the KP device has set MISMATCH just before it releases
let t_force = c0 + 23.9e-9
let force_kp = 99
let force_mismatch = -1
meas tran force_kp find v(xw.xcore.kp) at=$&t_force
meas tran force_mismatch find v(xw.xcore.mismatch) at=$&t_force
if force_kp > low | force_mismatch < high
  let errors = errors + 1
  echo "startup: KP is $&force_kp V and MISMATCH $&force_mismatch V while the KP device is on"
end

* check that the latched mismatch is there when the first overlapping reset begins
let t_ramp = c0 + 25.3e-9
let ramp_mismatch = -1
let ramp_kp = 99
let ramp_sp = 99
let ramp_mm = -1
meas tran ramp_mismatch find v(xw.xcore.mismatch) at=$&t_ramp
meas tran ramp_kp find v(xw.xcore.kp) at=$&t_ramp
meas tran ramp_sp find v(xw.xcore.sp) at=$&t_ramp
meas tran ramp_mm find v(mm) at=$&t_ramp
echo "startup: before the first reset MISMATCH $&ramp_mismatch KP $&ramp_kp SP $&ramp_sp MM $&ramp_mm V"
if ramp_mismatch < high | ramp_kp > low | ramp_mm < high
  let errors = errors + 1
  echo "startup: MISMATCH and MM were not set before the first reset, so the test cannot run"
end
let ramp_mismatch_mv = 1000*ramp_mismatch

* check that d is low and KP high while their devices are on, with SEN high
* The KP device holds KP against the drain through the pair, so KP sits a little below
* VDD and is judged by MISMATCH staying low.
let t_force = c0 + 65.1e-9
let force_d = 99
let force_kp = -1
let force_mismatch = 99
let force_sen = -1
meas tran force_d find v(xw.xcore.xsense_d) at=$&t_force
meas tran force_kp find v(xw.xcore.kp) at=$&t_force
meas tran force_mismatch find v(xw.xcore.mismatch) at=$&t_force
meas tran force_sen find v(sen) at=$&t_force
if force_d > low | force_kp < half | force_mismatch > low | force_sen < high
  let errors = errors + 1
  echo "startup: d $&force_d KP $&force_kp MISMATCH $&force_mismatch SEN $&force_sen V while the d and KP devices are on"
end

* check that the latched match is there when the second overlapping reset begins
* KP is printed, not judged. With ML at 0 V it drains into the held d node once released.
let t_match = c0 + 65.45e-9
let match_sp = -1
let match_d = 99
let match_mismatch = 99
let match_kp = -1
let match_mm = 99
let match_search = 99
let match_mlrst = 99
meas tran match_sp find v(xw.xcore.sp) at=$&t_match
meas tran match_d find v(xw.xcore.xsense_d) at=$&t_match
meas tran match_mismatch find v(xw.xcore.mismatch) at=$&t_match
meas tran match_kp find v(xw.xcore.kp) at=$&t_match
meas tran match_mm find v(mm) at=$&t_match
meas tran match_mlrst find v(mlrst) at=$&t_match
let t_before = c0 + 63.5e-9
meas tran match_search max v(xw.xcore.xsense_search) from=$&t_before to=$&t_match
echo "startup: before the second reset SP $&match_sp d $&match_d MISMATCH $&match_mismatch KP $&match_kp MM $&match_mm V"
if match_sp < high | match_d > low | match_mismatch > low | match_mm > low | match_mlrst > low
  let errors = errors + 1
  echo "startup: SP was not set and MM not cleared before the second reset, so the test cannot run"
end
if match_search > low
  let errors = errors + 1
  echo "startup: SEARCH reached $&match_search V while the match was set"
end
let latched_sp_mv = 1000*match_sp

* check both writes on every cell
compose data values 0 0 1 1 1 1 0 0 0 1 0 1 1 0 1 0
let t_first = c0 + 9.5e-9
let t_second = c0 + 19.5e-9
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let i = $bit
  if i < 4
    set node = xw.xcore.xb{$bit}_q
  else
    set node = xw.xb{$bit}.q
  end
  let q_first = -1
  let q_second = -1
  meas tran q_first find v($node) at=$&t_first
  meas tran q_second find v($node) at=$&t_second
  if data[i] > 0.5
    if q_first > low | q_second < high
      let errors = errors + 1
      echo "startup: bit $bit wrote $&q_first then $&q_second V, wanted 0 then 1"
    end
  else
    if q_first < high | q_second > low
      let errors = errors + 1
      echo "startup: bit $bit wrote $&q_first then $&q_second V, wanted 1 then 0"
    end
  end
end

* judge each overlapping reset and the two searches after it
* Phase 1 starts from the latched mismatch (overlap from cycle 2, a match in cycle 4 and a
* mismatch in cycle 5), phase 2 from the latched match (overlap from cycle 6, a mismatch in
* cycle 8 and a match in cycle 9).
compose overlap_start values 25 65
compose first_cycle values 4 8
compose first_match values 1 0
let overlap_sen_mv = 0
let overlap_search_mv = 0
let overlap_peak_ua = 0
let overlap_word_ua = 0
let sp_at_en = 0
let match_time_ns = 0
let mismatch_time_ns = 0
let phase = 0
while phase < 2
  let p = phase + 1

  * find the overlap of MLRST with SEARCH_EN
  let t_on = -1
  let t_off = -1
  let t_from = c0 + overlap_start[phase]*1e-9
  meas tran t_on when v(mlrst)=$&half rise=1 td=$&t_from
  let t_from = t_from + 10e-9
  meas tran t_off when v(mlrst)=$&half fall=1 td=$&t_from
  let en_low = 0
  meas tran en_low min v(search_en) from=$&t_on to=$&t_off
  if t_on < 0 | t_off < t_on + 10e-9 | en_low < high
    let errors = errors + 1
    echo "startup: phase $&p has no overlap of a full cycle (MLRST $&t_on to $&t_off s)"
  end

  * hold SEN and SEARCH low and bound the word current in the overlap
  * SEN is high when MLRST rises, so it is judged from 0.5 ns later. SEARCH, which gates
  * the ML charge device against the ML reset device, is judged over the whole overlap.
  let t_settled = t_on + 0.5e-9
  let t_quiet = t_on + 2e-9
  let sen_max = 99
  let search_max = 99
  let i_min = -1
  let i_avg = -1
  meas tran sen_max max v(sen) from=$&t_settled to=$&t_off
  meas tran search_max max v(xw.xcore.xsense_search) from=$&t_on to=$&t_off
  meas tran i_min min i(vword) from=$&t_on to=$&t_off
  meas tran i_avg avg i(vword) from=$&t_quiet to=$&t_off
  let overlap_sen_mv = max(overlap_sen_mv, 1000*sen_max)
  let overlap_search_mv = max(overlap_search_mv, 1000*search_max)
  let overlap_peak_ua = max(overlap_peak_ua, -1e6*i_min)
  let overlap_word_ua = max(overlap_word_ua, -1e6*i_avg)
  if sen_max > low | search_max > low
    let errors = errors + 1
    echo "startup: phase $&p SEN reached $&sen_max V and SEARCH $&search_max V in the overlap"
  end
  if -1e6*i_avg > 2
    let errors = errors + 1
    echo "startup: phase $&p word draws $&i_avg A in the overlap"
  end

  * check the reset state at the end of the overlap
  let t_end = t_off - 0.1e-9
  let end_kp = -1
  let end_mismatch = 99
  let end_sp = 99
  let end_ml = 99
  let end_sml = 99
  meas tran end_kp find v(xw.xcore.kp) at=$&t_end
  meas tran end_mismatch find v(xw.xcore.mismatch) at=$&t_end
  meas tran end_sp find v(xw.xcore.sp) at=$&t_end
  meas tran end_ml find v(xw.ml) at=$&t_end
  meas tran end_sml find v(xw.sml) at=$&t_end
  if end_kp < high | end_mismatch > low | end_sp > low | end_ml > low | end_sml > low
    let errors = errors + 1
    echo "startup: phase $&p overlap left KP $&end_kp MISMATCH $&end_mismatch SP $&end_sp ML $&end_ml SML $&end_sml V"
  end

  * judge the two searches after the overlap, each moving MM away from the wrong state
  let k = 0
  while k < 2
    let cycle = first_cycle[phase] + k
    let is_match = first_match[phase]
    if k > 0
      let is_match = 1 - is_match
    end
    let t_k = c0 + cycle*10e-9
    let t_from = t_k + 2.6e-9
    let t_en = -1
    let t_out = -1
    meas tran t_en when v(search_en)=$&half rise=1 td=$&t_from
    if t_en < 0
      let errors = errors + 1
      echo "startup: no SEARCH_EN edge in cycle $&cycle"
    else
      let sp_en = 99
      let mismatch_en = 99
      meas tran sp_en find v(xw.xcore.sp) at=$&t_en
      meas tran mismatch_en find v(xw.xcore.mismatch) at=$&t_en
      let sp_at_en = max(sp_at_en, sp_en)
      if mismatch_en > low
        let errors = errors + 1
        echo "startup: MISMATCH is $&mismatch_en V at SEARCH_EN in cycle $&cycle"
      end
      if is_match > 0.5
        meas tran t_out when v(mm)=$&half fall=1 td=$&t_en
      else
        meas tran t_out when v(mm)=$&half rise=1 td=$&t_en
      end
      let t_done = t_k + 9.7e-9
      let mm_end = -1
      let sp_end = -1
      let mismatch_end = -1
      meas tran mm_end find v(mm) at=$&t_done
      meas tran sp_end find v(xw.xcore.sp) at=$&t_done
      meas tran mismatch_end find v(xw.xcore.mismatch) at=$&t_done
      echo "startup: cycle $&cycle SEARCH_EN $&t_en MM edge $&t_out s, MM $&mm_end SP $&sp_end MISMATCH $&mismatch_end V"
      if is_match > 0.5
        if t_out < t_en | mm_end > low | sp_end < high | mismatch_end > low
          let errors = errors + 1
          echo "startup: the match in cycle $&cycle was not decided"
          let match_time_ns = 100
        else
          let match_time_ns = max(match_time_ns, 1e9*(t_out - t_en))
        end
      else
        if t_out < t_en | mm_end < high | sp_end > low | mismatch_end < high
          let errors = errors + 1
          echo "startup: the mismatch in cycle $&cycle was not decided"
          let mismatch_time_ns = 100
        else
          let mismatch_time_ns = max(mismatch_time_ns, 1e9*(t_out - t_en))
        end
      end
    end
    let k = k + 1
  end
  let phase = phase + 1
end
let sp_at_search_en_mv = 1000*sp_at_en

* check the encoder outputs a cycle after each judged result
compose check_cycle values 4 5 6 9 10
compose want_hit values 0 1 0 0 1
let n = 0
while n < 5
  let t_check = c0 + check_cycle[n]*10e-9 + 2e-9
  let hit_v = -1
  let a0 = -1
  let a1 = -1
  let a2 = -1
  let a3 = -1
  meas tran hit_v find v(hit) at=$&t_check
  meas tran a0 find v(addr0) at=$&t_check
  meas tran a1 find v(addr1) at=$&t_check
  meas tran a2 find v(addr2) at=$&t_check
  meas tran a3 find v(addr3) at=$&t_check
  if want_hit[n] > 0.5
    if hit_v < high | a0 > low | a1 > low | a2 > low | a3 < high
      let errors = errors + 1
      echo "startup: encoder shows HIT $&hit_v ADDR $&a3 $&a2 $&a1 $&a0 V at $&t_check s, wanted a hit at 8"
    end
  else
    if hit_v > low | hit_v < -0.5
      let errors = errors + 1
      echo "startup: encoder shows HIT $&hit_v V at $&t_check s, wanted no hit"
    end
  end
  let n = n + 1
end

echo "ramp_mismatch_mv = $&ramp_mismatch_mv"
echo "latched_sp_mv = $&latched_sp_mv"
echo "overlap_sen_mv = $&overlap_sen_mv"
echo "overlap_search_mv = $&overlap_search_mv"
echo "overlap_peak_ua = $&overlap_peak_ua"
echo "overlap_word_ua = $&overlap_word_ua"
echo "sp_at_search_en_mv = $&sp_at_search_en_mv"
echo "match_time_ns = $&match_time_ns"
echo "mismatch_time_ns = $&mismatch_time_ns"
echo "errors = $&errors"
rusage time
.endc

.end
