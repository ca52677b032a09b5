moucam core bench

.include cells/moucam_core.sp
.include cells/moucam_word.sp

.csparam vddc = {vdd}

* bench buffer with real edges
.subckt benchbuf A Y VDD VSS
XP1 n A VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XN1 n A VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP2 Y n VDD VDD sg13_lv_pmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.1u pd=3.1u
XN2 Y n VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends benchbuf

* supplies: the word alone on VWORD
VWORD vword 0 {vdd}
VDRV vdrv 0 {vdd}

* controls, 10 ns cycle
VEN en_in 0 PULSE(0 {vdd} 2.96n 80p 80p 7.42n 10n)
VRST rst_in 0 PULSE(0 {vdd} 0.76n 80p 80p 1.62n 10n)
XBEN en_in search_en vdrv 0 benchbuf
XBRST rst_in mlrst vdrv 0 benchbuf
XBWL 0 wl vdrv 0 benchbuf
XBRWL 0 rwl vdrv 0 benchbuf
CEN search_en 0 12.8f
CRST mlrst 0 12.8f

* key: stored 5A3C; c0 and c2 flip bit 0, c4 flips bit 15
VSD0 sd0 0 PWL(0 {vdd} 10n {vdd} 10.08n 0 20n 0 20.08n {vdd} 30n {vdd} 30.08n 0)
VSD1 sd1 0 0
VSD2 sd2 0 {vdd}
VSD3 sd3 0 {vdd}
VSD4 sd4 0 {vdd}
VSD5 sd5 0 {vdd}
VSD6 sd6 0 0
VSD7 sd7 0 0
VSD8 sd8 0 0
VSD9 sd9 0 {vdd}
VSD10 sd10 0 0
VSD11 sd11 0 {vdd}
VSD12 sd12 0 {vdd}
VSD13 sd13 0 0
VSD14 sd14 0 {vdd}
VSD15 sd15 0 PWL(0 0 40n 0 40.08n {vdd})
XBSD0 sd0 sdb0 vdrv 0 benchbuf
XSL0 sdb0 sl0 slb0 vdrv 0 moucam_sldrv
CSL0 sl0 0 12f
CSLB0 slb0 0 12f
XBSD1 sd1 sdb1 vdrv 0 benchbuf
XSL1 sdb1 sl1 slb1 vdrv 0 moucam_sldrv
CSL1 sl1 0 12f
CSLB1 slb1 0 12f
XBSD2 sd2 sdb2 vdrv 0 benchbuf
XSL2 sdb2 sl2 slb2 vdrv 0 moucam_sldrv
CSL2 sl2 0 12f
CSLB2 slb2 0 12f
XBSD3 sd3 sdb3 vdrv 0 benchbuf
XSL3 sdb3 sl3 slb3 vdrv 0 moucam_sldrv
CSL3 sl3 0 12f
CSLB3 slb3 0 12f
XBSD4 sd4 sdb4 vdrv 0 benchbuf
XSL4 sdb4 sl4 slb4 vdrv 0 moucam_sldrv
CSL4 sl4 0 12f
CSLB4 slb4 0 12f
XBSD5 sd5 sdb5 vdrv 0 benchbuf
XSL5 sdb5 sl5 slb5 vdrv 0 moucam_sldrv
CSL5 sl5 0 12f
CSLB5 slb5 0 12f
XBSD6 sd6 sdb6 vdrv 0 benchbuf
XSL6 sdb6 sl6 slb6 vdrv 0 moucam_sldrv
CSL6 sl6 0 12f
CSLB6 slb6 0 12f
XBSD7 sd7 sdb7 vdrv 0 benchbuf
XSL7 sdb7 sl7 slb7 vdrv 0 moucam_sldrv
CSL7 sl7 0 12f
CSLB7 slb7 0 12f
XBSD8 sd8 sdb8 vdrv 0 benchbuf
XSL8 sdb8 sl8 slb8 vdrv 0 moucam_sldrv
CSL8 sl8 0 12f
CSLB8 slb8 0 12f
XBSD9 sd9 sdb9 vdrv 0 benchbuf
XSL9 sdb9 sl9 slb9 vdrv 0 moucam_sldrv
CSL9 sl9 0 12f
CSLB9 slb9 0 12f
XBSD10 sd10 sdb10 vdrv 0 benchbuf
XSL10 sdb10 sl10 slb10 vdrv 0 moucam_sldrv
CSL10 sl10 0 12f
CSLB10 slb10 0 12f
XBSD11 sd11 sdb11 vdrv 0 benchbuf
XSL11 sdb11 sl11 slb11 vdrv 0 moucam_sldrv
CSL11 sl11 0 12f
CSLB11 slb11 0 12f
XBSD12 sd12 sdb12 vdrv 0 benchbuf
XSL12 sdb12 sl12 slb12 vdrv 0 moucam_sldrv
CSL12 sl12 0 12f
CSLB12 slb12 0 12f
XBSD13 sd13 sdb13 vdrv 0 benchbuf
XSL13 sdb13 sl13 slb13 vdrv 0 moucam_sldrv
CSL13 sl13 0 12f
CSLB13 slb13 0 12f
XBSD14 sd14 sdb14 vdrv 0 benchbuf
XSL14 sdb14 sl14 slb14 vdrv 0 moucam_sldrv
CSL14 sl14 0 12f
CSLB14 slb14 0 12f
XBSD15 sd15 sdb15 vdrv 0 benchbuf
XSL15 sdb15 sl15 slb15 vdrv 0 moucam_sldrv
CSL15 sl15 0 12f
CSLB15 slb15 0 12f

* bitlines precharged high, read bitlines high
XBL0 0 bl0 vdrv 0 benchbuf
XBLB0 0 blb0 vdrv 0 benchbuf
XRBL0 0 rbl0 vdrv 0 benchbuf
XBL1 0 bl1 vdrv 0 benchbuf
XBLB1 0 blb1 vdrv 0 benchbuf
XRBL1 0 rbl1 vdrv 0 benchbuf
XBL2 0 bl2 vdrv 0 benchbuf
XBLB2 0 blb2 vdrv 0 benchbuf
XRBL2 0 rbl2 vdrv 0 benchbuf
XBL3 0 bl3 vdrv 0 benchbuf
XBLB3 0 blb3 vdrv 0 benchbuf
XRBL3 0 rbl3 vdrv 0 benchbuf
XBL4 0 bl4 vdrv 0 benchbuf
XBLB4 0 blb4 vdrv 0 benchbuf
XRBL4 0 rbl4 vdrv 0 benchbuf
XBL5 0 bl5 vdrv 0 benchbuf
XBLB5 0 blb5 vdrv 0 benchbuf
XRBL5 0 rbl5 vdrv 0 benchbuf
XBL6 0 bl6 vdrv 0 benchbuf
XBLB6 0 blb6 vdrv 0 benchbuf
XRBL6 0 rbl6 vdrv 0 benchbuf
XBL7 0 bl7 vdrv 0 benchbuf
XBLB7 0 blb7 vdrv 0 benchbuf
XRBL7 0 rbl7 vdrv 0 benchbuf
XBL8 0 bl8 vdrv 0 benchbuf
XBLB8 0 blb8 vdrv 0 benchbuf
XRBL8 0 rbl8 vdrv 0 benchbuf
XBL9 0 bl9 vdrv 0 benchbuf
XBLB9 0 blb9 vdrv 0 benchbuf
XRBL9 0 rbl9 vdrv 0 benchbuf
XBL10 0 bl10 vdrv 0 benchbuf
XBLB10 0 blb10 vdrv 0 benchbuf
XRBL10 0 rbl10 vdrv 0 benchbuf
XBL11 0 bl11 vdrv 0 benchbuf
XBLB11 0 blb11 vdrv 0 benchbuf
XRBL11 0 rbl11 vdrv 0 benchbuf
XBL12 0 bl12 vdrv 0 benchbuf
XBLB12 0 blb12 vdrv 0 benchbuf
XRBL12 0 rbl12 vdrv 0 benchbuf
XBL13 0 bl13 vdrv 0 benchbuf
XBLB13 0 blb13 vdrv 0 benchbuf
XRBL13 0 rbl13 vdrv 0 benchbuf
XBL14 0 bl14 vdrv 0 benchbuf
XBLB14 0 blb14 vdrv 0 benchbuf
XRBL14 0 rbl14 vdrv 0 benchbuf
XBL15 0 bl15 vdrv 0 benchbuf
XBLB15 0 blb15 vdrv 0 benchbuf
XRBL15 0 rbl15 vdrv 0 benchbuf

* word under test
XW mlrst search_en mm wl rwl
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15
+ slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ vword 0 moucam_word

* encoder input and MM wire
CMM mm 0 10f

* stored word and MM latch at start
.ic v(xw.xcore.xb0.q)=0 v(xw.xcore.xb0.qb)={vdd} v(xw.xcore.xb1.q)=0 v(xw.xcore.xb1.qb)={vdd}
.ic v(xw.xcore.xb2.q)={vdd} v(xw.xcore.xb2.qb)=0 v(xw.xcore.xb3.q)={vdd} v(xw.xcore.xb3.qb)=0
.ic v(xw.xb4.q)={vdd} v(xw.xb4.qb)=0 v(xw.xb5.q)={vdd} v(xw.xb5.qb)=0
.ic v(xw.xb6.q)=0 v(xw.xb6.qb)={vdd} v(xw.xb7.q)=0 v(xw.xb7.qb)={vdd}
.ic v(xw.xb8.q)=0 v(xw.xb8.qb)={vdd} v(xw.xb9.q)={vdd} v(xw.xb9.qb)=0
.ic v(xw.xb10.q)=0 v(xw.xb10.qb)={vdd} v(xw.xb11.q)={vdd} v(xw.xb11.qb)=0
.ic v(xw.xb12.q)={vdd} v(xw.xb12.qb)=0 v(xw.xb13.q)=0 v(xw.xb13.qb)={vdd}
.ic v(xw.xb14.q)={vdd} v(xw.xb14.qb)=0 v(xw.xb15.q)=0 v(xw.xb15.qb)={vdd}
.ic v(xw.xcore.xhold.held)=0 v(xw.xcore.xhold.qb)={vdd}

.control
set num_threads=1
save v(search_en) v(mm) v(xw.xcore.sp) v(xw.xcore.mismatch) v(xw.xcore.kp) v(xw.xcore.xsense.search) v(xw.xcore.xsense.d) v(xw.ml) v(xw.sml) i(vword)
tran 5p 50n
let half = vddc/2
let tsearch = 0
let resid = 0
let wrong = 0
let extra = 0
let spen = 0
let margin = 10
foreach k 1 2 3 4
  let tk = $k*10e-9
  let tw = tk + 2.6e-9
  let ten = -1
  meas tran ten when v(search_en)=$&half rise=1 td=$&tw
  let tdec = -1
  let tout = -1
  if $k = 1 or $k = 3
    meas tran tdec when v(xw.xcore.sp)=$&half rise=1 td=$&tw
    let tout = tdec
  else
    meas tran tdec when v(xw.xcore.mismatch)=$&half rise=1 td=$&tw
    meas tran tout when v(mm)=$&half rise=1 td=$&tw
  end
  let tend = tk + 9.7e-9
  meas tran mmend find v(mm) at=$&tend
  if $k = 1 or $k = 3
    if mmend > half
      let wrong = wrong + 1
    end
  else
    if mmend < half
      let wrong = wrong + 1
    end
  end
  if tout < 0 or ten < 0
    let tsearch = 100
  else
    if tout - ten > tsearch*1e-9
      let tsearch = (tout - ten)*1e9
    end
  end
  if tdec < 0
    let tdec = tk + 6e-9
  end
  meas tran spe find v(xw.xcore.sp) at=$&ten
  if spe*1000 > spen
    let spen = spe*1000
  end
  if $k = 1 or $k = 3
    meas tran mg find v(xw.xcore.kp) at=$&tdec
  else
    meas tran mg find v(xw.xcore.xsense.d) at=$&tdec
  end
  if (mg - half)*1000 < margin*1000
    let margin = mg - half
  end
  let ta = tdec + 2e-9
  let tb = tdec + 2.2e-9
  meas tran iw avg i(vword) from=$&ta to=$&tb
  if -iw*1e6 > resid
    let resid = -iw*1e6
  end
  let ts = tdec + 0.3e-9
  let te = tk + 10.75e-9
  if te > 49.9e-9
    let te = 49.9e-9
  end
  meas tran smax max v(xw.xcore.xsense.search) from=$&ts to=$&te
  meas tran smin min v(xw.xcore.xsense.search) from=$&ts to=$&te
  meas tran pmax max v(xw.xcore.sp) from=$&ts to=$&te
  meas tran pmin min v(xw.xcore.sp) from=$&ts to=$&te
  meas tran mmax max v(xw.xcore.mismatch) from=$&ts to=$&te
  meas tran mmin min v(xw.xcore.mismatch) from=$&ts to=$&te
  if smax > half and smin < half
    let extra = extra + 1
  end
  if pmax > half and pmin < half
    let extra = extra + 1
  end
  if mmax > half and mmin < half
    let extra = extra + 1
  end
  echo "cycle $k: search $&ten decision $&tdec out $&tout mm_end $&mmend"
end
let marginmv = margin*1000
echo "search_time_ns = $&tsearch"
echo "residual_ua = $&resid"
echo "wrong_decisions = $&wrong"
echo "extra_edges = $&extra"
echo "sp_at_search_en_mv = $&spen"
echo "decision_margin_mv = $&marginmv"
.endc

.end
