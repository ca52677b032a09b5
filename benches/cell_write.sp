* moucam cell write margin

.subckt bench_inverter in out vdd vss
XP out in vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ strong: WL edge well under 100 ps
XN out in vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends bench_inverter

.subckt bench_passgate a b vdd vss
XN a vdd b vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ write driver output resistance, passes the low end
XP a vss b vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ passes the high end
.ends bench_passgate

Vsup vdd 0 {vdd}
Vgnd vss 0 0

* word line, rising at 1 ns
Vwl wl_in 0 pwl(0 {vdd} 1n {vdd} 1.08n 0)
Xwl wl_in wl vdd vss bench_inverter

* slow bitline ramps: BL low with q=1, then BLB low with q=0
Vbl bl_source 0 pwl(0 {vdd} 2n {vdd} 32n 0 34n 0 36n {vdd})
Vblb blb_source 0 pwl(0 {vdd} 38n {vdd} 68n 0 70n 0)
Xbl bl_source bl vdd vss bench_passgate
Xblb blb_source blb vdd vss bench_passgate

* search lines parked with SL low
Vsl sl_in 0 {vdd}
Xsl sl_in sl vdd vss bench_inverter
Xslb sl sl_b vdd vss bench_inverter

* read port idle, RBL precharged
Vrwl rwl_in 0 {vdd}
Xrwl rwl_in rwl vdd vss bench_inverter
XRP rbl vss vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ read precharge

* match lines held in reset
XRM ml vdd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRS sml vdd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

Xcell bl blb wl sl sl_b ml sml rwl rbl vdd vss moucam_cell

* wire loads, 16-word column and one bit
Cbl bl 0 12.8f
Cblb blb 0 12.8f
Csl sl 0 12.8f
Cslb sl_b 0 12.8f
Crbl rbl 0 12.8f
Cml ml 0 1f
Csml sml 0 1f

.ic v(xcell.q)={vdd} v(xcell.qb)=0

.control
set num_threads=1
save v(vdd) v(bl) v(blb) v(xcell.q) v(xcell.qb)
tran 20p 72n

meas tran supply find v(vdd) at=1n
let half = supply / 2
meas tran q_start find v(xcell.q) at=1.9n
meas tran q_low min v(xcell.q) from=2n to=34n
meas tran qb_low min v(xcell.qb) from=38n to=70n

* take a flip point only where the node crossed, so no meas can fail
let flip_bl = -1
if q_start > half
  if q_low < half
    meas tran t_bl when v(xcell.q)=half fall=1 from=2n
    meas tran v_bl find v(bl) at=t_bl
    let flip_bl = 1000 * v_bl
  end
end
let flip_blb = -1
if qb_low < half
  meas tran t_blb when v(xcell.qb)=half fall=1 from=38n
  meas tran v_blb find v(blb) at=t_blb
  let flip_blb = 1000 * v_blb
end

let margin = -1000
if flip_bl > 0
  if flip_blb > 0
    let margin = flip_bl
    if flip_blb < flip_bl
      let margin = flip_blb
    end
  end
end
echo "flip_bl_mv = $&flip_bl"
echo "flip_blb_mv = $&flip_blb"
echo "margin_mv = $&margin"
.endc

.end
