* moucam column periphery

.subckt bench_inverter in out vdd vss
XP out in vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ 80 ps source edges into up to 25 fF
XN out in vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends bench_inverter

.subckt bench_matchlines ml sml vdd vss
XRM ml vdd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRS sml vdd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Cml ml vss 1f
Csml sml vss 1f
.ends bench_matchlines

Vsup vdd 0 {vdd}
Vgnd vss 0 0
Vsl vdd_sl 0 {vdd}

* cycles: idle, write 1 to word 0, write 0 to word 1, read word 0, read word 1
* Each source is the complement of its signal, since a bench inverter follows it.
Vsd sd_in 0 pwl(0 {vdd} 10n {vdd} 10.08n 0 20n 0 20.08n {vdd})
Vd d_in 0 pwl(0 {vdd} 10n {vdd} 10.08n 0 20n 0 20.08n {vdd})
Vwe we_in 0 pwl(0 {vdd} 13n {vdd} 13.08n 0 16n 0 16.08n {vdd} 23n {vdd} 23.08n 0 26n 0 26.08n {vdd})
Vpre pre_in 0 pwl(0 {vdd} 12.5n {vdd} 12.58n 0 20.8n 0 20.88n {vdd}
+ 22.5n {vdd} 22.58n 0 30.8n 0 30.88n {vdd} 32.5n {vdd} 32.58n 0 40.8n 0 40.88n {vdd}
+ 42.5n {vdd} 42.58n 0)
Vwl0 wl0_in 0 pwl(0 {vdd} 13n {vdd} 13.08n 0 16n 0 16.08n {vdd})
Vwl1 wl1_in 0 pwl(0 {vdd} 23n {vdd} 23.08n 0 26n 0 26.08n {vdd})
Vrwl0 rwl0_in 0 pwl(0 {vdd} 33n {vdd} 33.08n 0 36n 0 36.08n {vdd})
Vrwl1 rwl1_in 0 pwl(0 {vdd} 43n {vdd} 43.08n 0 46n 0 46.08n {vdd})
Vidle idle_in 0 {vdd}

* input drivers
Xsd sd_in sd vdd vss bench_inverter
Xd d_in d vdd vss bench_inverter
Xwe we_in we vdd vss bench_inverter
Xpre pre_in pre_n vdd vss bench_inverter
Xwl0 wl0_in wl0 vdd vss bench_inverter
Xwl1 wl1_in wl1 vdd vss bench_inverter
Xrwl0 rwl0_in rwl0 vdd vss bench_inverter
Xrwl1 rwl1_in rwl1 vdd vss bench_inverter
Xwlidle idle_in wl_idle vdd vss bench_inverter
Xrwlidle idle_in rwl_idle vdd vss bench_inverter

* rest of each row: 15 cells of gate and 16 um of wire
Cwl0 wl0 0 25f
Cwl1 wl1 0 25f
Crwl0 rwl0 0 25f
Crwl1 rwl1 0 25f

* column periphery
Xsldrv sd sl slb vdd_sl vss moucam_sldrv
Xwrdrv d we pre_n bl blb vdd vss moucam_wrdrv
Xrdsense pre_n rbl q vdd vss moucam_rdsense

* read data into the next gate
Xqload q q_next vdd vss bench_inverter
Cq q 0 5f

* one column of 16 words, words 2 to 15 idle
Xbit0 bl blb wl0 sl slb ml0 sml0 rwl0 rbl vdd vss moucam_cell
Xbit1 bl blb wl1 sl slb ml1 sml1 rwl1 rbl vdd vss moucam_cell
Xbit2 bl blb wl_idle sl slb ml2 sml2 rwl_idle rbl vdd vss moucam_cell
Xbit3 bl blb wl_idle sl slb ml3 sml3 rwl_idle rbl vdd vss moucam_cell
Xbit4 bl blb wl_idle sl slb ml4 sml4 rwl_idle rbl vdd vss moucam_cell
Xbit5 bl blb wl_idle sl slb ml5 sml5 rwl_idle rbl vdd vss moucam_cell
Xbit6 bl blb wl_idle sl slb ml6 sml6 rwl_idle rbl vdd vss moucam_cell
Xbit7 bl blb wl_idle sl slb ml7 sml7 rwl_idle rbl vdd vss moucam_cell
Xbit8 bl blb wl_idle sl slb ml8 sml8 rwl_idle rbl vdd vss moucam_cell
Xbit9 bl blb wl_idle sl slb ml9 sml9 rwl_idle rbl vdd vss moucam_cell
Xbit10 bl blb wl_idle sl slb ml10 sml10 rwl_idle rbl vdd vss moucam_cell
Xbit11 bl blb wl_idle sl slb ml11 sml11 rwl_idle rbl vdd vss moucam_cell
Xbit12 bl blb wl_idle sl slb ml12 sml12 rwl_idle rbl vdd vss moucam_cell
Xbit13 bl blb wl_idle sl slb ml13 sml13 rwl_idle rbl vdd vss moucam_cell
Xbit14 bl blb wl_idle sl slb ml14 sml14 rwl_idle rbl vdd vss moucam_cell
Xbit15 bl blb wl_idle sl slb ml15 sml15 rwl_idle rbl vdd vss moucam_cell

* match lines held in reset
Xml0 ml0 sml0 vdd vss bench_matchlines
Xml1 ml1 sml1 vdd vss bench_matchlines
Xml2 ml2 sml2 vdd vss bench_matchlines
Xml3 ml3 sml3 vdd vss bench_matchlines
Xml4 ml4 sml4 vdd vss bench_matchlines
Xml5 ml5 sml5 vdd vss bench_matchlines
Xml6 ml6 sml6 vdd vss bench_matchlines
Xml7 ml7 sml7 vdd vss bench_matchlines
Xml8 ml8 sml8 vdd vss bench_matchlines
Xml9 ml9 sml9 vdd vss bench_matchlines
Xml10 ml10 sml10 vdd vss bench_matchlines
Xml11 ml11 sml11 vdd vss bench_matchlines
Xml12 ml12 sml12 vdd vss bench_matchlines
Xml13 ml13 sml13 vdd vss bench_matchlines
Xml14 ml14 sml14 vdd vss bench_matchlines
Xml15 ml15 sml15 vdd vss bench_matchlines

* column wire
Csl sl 0 12.8f
Cslb slb 0 12.8f
Cbl bl 0 12.8f
Cblb blb 0 12.8f
Crbl rbl 0 12.8f

* start each written word in the opposite state, and every other word at 1 to load RBL
.ic v(xbit0.q)=0 v(xbit0.qb)={vdd} v(xbit1.q)={vdd} v(xbit1.qb)=0
+ v(xbit2.q)={vdd} v(xbit2.qb)=0 v(xbit3.q)={vdd} v(xbit3.qb)=0 v(xbit4.q)={vdd} v(xbit4.qb)=0
+ v(xbit5.q)={vdd} v(xbit5.qb)=0 v(xbit6.q)={vdd} v(xbit6.qb)=0 v(xbit7.q)={vdd} v(xbit7.qb)=0
+ v(xbit8.q)={vdd} v(xbit8.qb)=0 v(xbit9.q)={vdd} v(xbit9.qb)=0 v(xbit10.q)={vdd} v(xbit10.qb)=0
+ v(xbit11.q)={vdd} v(xbit11.qb)=0 v(xbit12.q)={vdd} v(xbit12.qb)=0 v(xbit13.q)={vdd} v(xbit13.qb)=0
+ v(xbit14.q)={vdd} v(xbit14.qb)=0 v(xbit15.q)={vdd} v(xbit15.qb)=0

.control
set num_threads=1
save vdd sd sl slb bl blb rbl q rwl0 rwl1 vsl#branch
+ xbit0.q xbit1.q xbit2.q xbit3.q xbit4.q xbit5.q xbit6.q xbit7.q
+ xbit8.q xbit9.q xbit10.q xbit11.q xbit12.q xbit13.q xbit14.q xbit15.q
echo "periph: simulating 5 cycles"
tran 10p 47n
echo "periph: measuring"

meas tran supply find v(vdd) at=1n
let half = 0.5 * supply
let high = 0.9 * supply
let low = 0.1 * supply

* time SL and SLB to 90 % after each SD edge
meas tran t_sd_rise when v(sd)=half rise=1 from=9n
meas tran t_sd_fall when v(sd)=half fall=1 from=19n
let settle = 0
meas tran v_start find v(sl) at=10n
meas tran v_end find v(sl) at=19.9n
if v_start < high & v_end > high
  meas tran t_edge when v(sl)=high rise=1 from=10n
  let settle = max(settle, t_edge - t_sd_rise)
else
  let settle = 99e-9
end
meas tran v_start find v(slb) at=10n
meas tran v_end find v(slb) at=19.9n
if v_start > low & v_end < low
  meas tran t_edge when v(slb)=low fall=1 from=10n
  let settle = max(settle, t_edge - t_sd_rise)
else
  let settle = 99e-9
end
meas tran v_start find v(sl) at=20n
meas tran v_end find v(sl) at=29.9n
if v_start > low & v_end < low
  meas tran t_edge when v(sl)=low fall=1 from=20n
  let settle = max(settle, t_edge - t_sd_fall)
else
  let settle = 99e-9
end
meas tran v_start find v(slb) at=20n
meas tran v_end find v(slb) at=29.9n
if v_start < high & v_end > high
  meas tran t_edge when v(slb)=high rise=1 from=20n
  let settle = max(settle, t_edge - t_sd_fall)
else
  let settle = 99e-9
end
let settle_ns = settle * 1e9

* count cells that did not take or did not keep their data
let write_errors = 0
meas tran v_cell find v(xbit0.q) at=19.5n
if v_cell < half
  let write_errors = write_errors + 1
end
meas tran v_cell find v(xbit1.q) at=29.5n
if v_cell > half
  let write_errors = write_errors + 1
end
foreach word 0 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran v_cell find v(xbit{$word}.q) at=29.5n
  if v_cell < half
    let write_errors = write_errors + 1
  end
end

* driven bitline low level, worse of the two writes
meas tran blb_min min v(blb) from=13n to=15.95n
meas tran bl_min min v(bl) from=23n to=25.95n
let bl_low_mv = 1000 * max(blb_min, bl_min)

* read 1 from word 0 and 0 from word 1
let read_errors = 0
let read_time = 99e-9
meas tran t_rwl when v(rwl0)=half rise=1 from=32n
meas tran v_start find v(q) at=33n
meas tran v_end find v(q) at=35.95n
if v_start < high & v_end > high
  meas tran t_edge when v(q)=high rise=1 from=33n
  let read_time = t_edge - t_rwl
else
  let read_errors = read_errors + 1
end
meas tran t_rwl when v(rwl1)=half rise=1 from=42n
meas tran v_start find v(q) at=$&t_rwl
meas tran q_max max v(q) from=$&t_rwl to=45.95n
if q_max > half
  let read_errors = read_errors + 1
  let read_time = 99e-9
else
  if v_start > low
    meas tran t_edge when v(q)=low fall=1 from=$&t_rwl
    let read_time = max(read_time, t_edge - t_rwl)
  end
end
let read_time_ns = read_time * 1e9

* RBL left by the keeper after reading a 0
meas tran rbl_end find v(rbl) at=45.95n
let rbl_hold_mv = 1000 * rbl_end

* SL driver energy per toggle, line included
meas tran charge_rise integ i(vsl) from=9.9n to=15n
meas tran charge_fall integ i(vsl) from=19.9n to=25n
let sl_energy_fj = -0.5e15 * supply * (charge_rise + charge_fall)

echo "sl_settle_ns = $&settle_ns"
echo "write_errors = $&write_errors"
echo "bl_low_mv = $&bl_low_mv"
echo "read_errors = $&read_errors"
echo "read_time_ns = $&read_time_ns"
echo "rbl_hold_mv = $&rbl_hold_mv"
echo "sl_energy_fj = $&sl_energy_fj"
.endc

.end
