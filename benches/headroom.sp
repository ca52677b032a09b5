* moucam cell headroom against the published cell

.include benches/published_cell.sp

.subckt bench_inverter in out vdd vss
XP out in vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XN out in vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends bench_inverter

.subckt line_driver in out vdd vss
XP out in vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ last stage of the SL driver chain
XN out in vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends line_driver

Vsup vdd 0 {vdd}
Vgnd vss 0 0

* key bit 0 falls at 0.2 ns, so bit 0 of each word mismatches
Vkey0 key0 0 pwl(0 {vdd} 0.2n {vdd} 0.28n 0)
Vone key_one 0 {vdd}
Vzero key_zero 0 0

* search-line drivers
Xsdi0 key0 sd_b0 vdd vss bench_inverter
Xsl0 sd_b0 sl0 vdd vss line_driver
Xslb0 key0 slb0 vdd vss line_driver
Xsdi1 key_one sd_b1 vdd vss bench_inverter
Xsl1 sd_b1 sl1 vdd vss line_driver
Xslb1 key_one slb1 vdd vss line_driver
Xsdi2 key_zero sd_b2 vdd vss bench_inverter
Xsl2 sd_b2 sl2 vdd vss line_driver
Xslb2 key_zero slb2 vdd vss line_driver
Xsdi3 key_zero sd_b3 vdd vss bench_inverter
Xsl3 sd_b3 sl3 vdd vss line_driver
Xslb3 key_zero slb3 vdd vss line_driver
Xsdi4 key_zero sd_b4 vdd vss bench_inverter
Xsl4 sd_b4 sl4 vdd vss line_driver
Xslb4 key_zero slb4 vdd vss line_driver
Xsdi5 key_zero sd_b5 vdd vss bench_inverter
Xsl5 sd_b5 sl5 vdd vss line_driver
Xslb5 key_zero slb5 vdd vss line_driver
Xsdi6 key_one sd_b6 vdd vss bench_inverter
Xsl6 sd_b6 sl6 vdd vss line_driver
Xslb6 key_one slb6 vdd vss line_driver
Xsdi7 key_one sd_b7 vdd vss bench_inverter
Xsl7 sd_b7 sl7 vdd vss line_driver
Xslb7 key_one slb7 vdd vss line_driver
Xsdi8 key_one sd_b8 vdd vss bench_inverter
Xsl8 sd_b8 sl8 vdd vss line_driver
Xslb8 key_one slb8 vdd vss line_driver
Xsdi9 key_zero sd_b9 vdd vss bench_inverter
Xsl9 sd_b9 sl9 vdd vss line_driver
Xslb9 key_zero slb9 vdd vss line_driver
Xsdi10 key_one sd_b10 vdd vss bench_inverter
Xsl10 sd_b10 sl10 vdd vss line_driver
Xslb10 key_one slb10 vdd vss line_driver
Xsdi11 key_zero sd_b11 vdd vss bench_inverter
Xsl11 sd_b11 sl11 vdd vss line_driver
Xslb11 key_zero slb11 vdd vss line_driver
Xsdi12 key_zero sd_b12 vdd vss bench_inverter
Xsl12 sd_b12 sl12 vdd vss line_driver
Xslb12 key_zero slb12 vdd vss line_driver
Xsdi13 key_one sd_b13 vdd vss bench_inverter
Xsl13 sd_b13 sl13 vdd vss line_driver
Xslb13 key_one slb13 vdd vss line_driver
Xsdi14 key_zero sd_b14 vdd vss bench_inverter
Xsl14 sd_b14 sl14 vdd vss line_driver
Xslb14 key_zero slb14 vdd vss line_driver
Xsdi15 key_one sd_b15 vdd vss bench_inverter
Xsl15 sd_b15 sl15 vdd vss line_driver
Xslb15 key_one slb15 vdd vss line_driver

* column loads: wire and the XOR junctions of the other 14 words
Csl0 sl0 0 25.6f
Cslb0 slb0 0 25.6f
Csl1 sl1 0 25.6f
Cslb1 slb1 0 25.6f
Csl2 sl2 0 25.6f
Cslb2 slb2 0 25.6f
Csl3 sl3 0 25.6f
Cslb3 slb3 0 25.6f
Csl4 sl4 0 25.6f
Cslb4 slb4 0 25.6f
Csl5 sl5 0 25.6f
Cslb5 slb5 0 25.6f
Csl6 sl6 0 25.6f
Cslb6 slb6 0 25.6f
Csl7 sl7 0 25.6f
Cslb7 slb7 0 25.6f
Csl8 sl8 0 25.6f
Cslb8 slb8 0 25.6f
Csl9 sl9 0 25.6f
Cslb9 slb9 0 25.6f
Csl10 sl10 0 25.6f
Cslb10 slb10 0 25.6f
Csl11 sl11 0 25.6f
Cslb11 slb11 0 25.6f
Csl12 sl12 0 25.6f
Cslb12 slb12 0 25.6f
Csl13 sl13 0 25.6f
Cslb13 slb13 0 25.6f
Csl14 sl14 0 25.6f
Cslb14 slb14 0 25.6f
Csl15 sl15 0 25.6f
Cslb15 slb15 0 25.6f

* idle write and read ports
XBP bitline vss vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XWL wordline vdd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRP readline vss vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* reset release at 2.5 ns, SEARCH rises at 3.0 ns
Vrst rst_in 0 pwl(0 0 2.5n 0 2.58n {vdd})
Xrst rst_in mlrst vdd vss bench_inverter
Vsearch search_in 0 pwl(0 {vdd} 3n {vdd} 3.08n 0)
Xsearch search_in search vdd vss bench_inverter

* published word
xpub0 bitline bitline wordline sl0 slb0 ml_pub sml_pub wordline readline vdd vss published_cell
xpub1 bitline bitline wordline sl1 slb1 ml_pub sml_pub wordline readline vdd vss published_cell
xpub2 bitline bitline wordline sl2 slb2 ml_pub sml_pub wordline readline vdd vss published_cell
xpub3 bitline bitline wordline sl3 slb3 ml_pub sml_pub wordline readline vdd vss published_cell
xpub4 bitline bitline wordline sl4 slb4 ml_pub sml_pub wordline readline vdd vss published_cell
xpub5 bitline bitline wordline sl5 slb5 ml_pub sml_pub wordline readline vdd vss published_cell
xpub6 bitline bitline wordline sl6 slb6 ml_pub sml_pub wordline readline vdd vss published_cell
xpub7 bitline bitline wordline sl7 slb7 ml_pub sml_pub wordline readline vdd vss published_cell
xpub8 bitline bitline wordline sl8 slb8 ml_pub sml_pub wordline readline vdd vss published_cell
xpub9 bitline bitline wordline sl9 slb9 ml_pub sml_pub wordline readline vdd vss published_cell
xpub10 bitline bitline wordline sl10 slb10 ml_pub sml_pub wordline readline vdd vss published_cell
xpub11 bitline bitline wordline sl11 slb11 ml_pub sml_pub wordline readline vdd vss published_cell
xpub12 bitline bitline wordline sl12 slb12 ml_pub sml_pub wordline readline vdd vss published_cell
xpub13 bitline bitline wordline sl13 slb13 ml_pub sml_pub wordline readline vdd vss published_cell
xpub14 bitline bitline wordline sl14 slb14 ml_pub sml_pub wordline readline vdd vss published_cell
xpub15 bitline bitline wordline sl15 slb15 ml_pub sml_pub wordline readline vdd vss published_cell
Cml_pub ml_pub 0 16f
Csml_pub sml_pub 0 16f
XRM_pub ml_pub mlrst vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRS_pub sml_pub mlrst vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP1_pub x_pub vss vdd vdd sg13_lv_pmos w=0.15u l=0.8u as=0.051p ad=0.0285p ps=0.98u pd=0.38u  $ DMLSA charge limiter
XMN1_pub ml_pub search x_pub vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.0285p ps=1.28u pd=0.38u
XMP2_pub vdd ml_pub vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ sensing pair gates
XMP3_pub vdd sml_pub vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* moucam word
xcell0 bitline bitline wordline sl0 slb0 ml_cell sml_cell wordline readline vdd vss moucam_cell
xcell1 bitline bitline wordline sl1 slb1 ml_cell sml_cell wordline readline vdd vss moucam_cell
xcell2 bitline bitline wordline sl2 slb2 ml_cell sml_cell wordline readline vdd vss moucam_cell
xcell3 bitline bitline wordline sl3 slb3 ml_cell sml_cell wordline readline vdd vss moucam_cell
xcell4 bitline bitline wordline sl4 slb4 ml_cell sml_cell wordline readline vdd vss moucam_cell
xcell5 bitline bitline wordline sl5 slb5 ml_cell sml_cell wordline readline vdd vss moucam_cell
xcell6 bitline bitline wordline sl6 slb6 ml_cell sml_cell wordline readline vdd vss moucam_cell
xcell7 bitline bitline wordline sl7 slb7 ml_cell sml_cell wordline readline vdd vss moucam_cell
xcell8 bitline bitline wordline sl8 slb8 ml_cell sml_cell wordline readline vdd vss moucam_cell
xcell9 bitline bitline wordline sl9 slb9 ml_cell sml_cell wordline readline vdd vss moucam_cell
xcell10 bitline bitline wordline sl10 slb10 ml_cell sml_cell wordline readline vdd vss moucam_cell
xcell11 bitline bitline wordline sl11 slb11 ml_cell sml_cell wordline readline vdd vss moucam_cell
xcell12 bitline bitline wordline sl12 slb12 ml_cell sml_cell wordline readline vdd vss moucam_cell
xcell13 bitline bitline wordline sl13 slb13 ml_cell sml_cell wordline readline vdd vss moucam_cell
xcell14 bitline bitline wordline sl14 slb14 ml_cell sml_cell wordline readline vdd vss moucam_cell
xcell15 bitline bitline wordline sl15 slb15 ml_cell sml_cell wordline readline vdd vss moucam_cell
Cml_cell ml_cell 0 16f
Csml_cell sml_cell 0 16f
XRM_cell ml_cell mlrst vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XRS_cell sml_cell mlrst vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP1_cell x_cell vss vdd vdd sg13_lv_pmos w=0.15u l=0.8u as=0.051p ad=0.0285p ps=0.98u pd=0.38u  $ DMLSA charge limiter
XMN1_cell ml_cell search x_cell vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.0285p ps=1.28u pd=0.38u
XMP2_cell vdd ml_cell vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ sensing pair gates
XMP3_cell vdd sml_cell vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* stored word equals the starting key
.ic v(xpub0.q)={vdd} v(xpub0.qb)=0
.ic v(xpub1.q)={vdd} v(xpub1.qb)=0
.ic v(xpub2.q)=0 v(xpub2.qb)={vdd}
.ic v(xpub3.q)=0 v(xpub3.qb)={vdd}
.ic v(xpub4.q)=0 v(xpub4.qb)={vdd}
.ic v(xpub5.q)=0 v(xpub5.qb)={vdd}
.ic v(xpub6.q)={vdd} v(xpub6.qb)=0
.ic v(xpub7.q)={vdd} v(xpub7.qb)=0
.ic v(xpub8.q)={vdd} v(xpub8.qb)=0
.ic v(xpub9.q)=0 v(xpub9.qb)={vdd}
.ic v(xpub10.q)={vdd} v(xpub10.qb)=0
.ic v(xpub11.q)=0 v(xpub11.qb)={vdd}
.ic v(xpub12.q)=0 v(xpub12.qb)={vdd}
.ic v(xpub13.q)={vdd} v(xpub13.qb)=0
.ic v(xpub14.q)=0 v(xpub14.qb)={vdd}
.ic v(xpub15.q)={vdd} v(xpub15.qb)=0
.ic v(xcell0.q)={vdd} v(xcell0.qb)=0
.ic v(xcell1.q)={vdd} v(xcell1.qb)=0
.ic v(xcell2.q)=0 v(xcell2.qb)={vdd}
.ic v(xcell3.q)=0 v(xcell3.qb)={vdd}
.ic v(xcell4.q)=0 v(xcell4.qb)={vdd}
.ic v(xcell5.q)=0 v(xcell5.qb)={vdd}
.ic v(xcell6.q)={vdd} v(xcell6.qb)=0
.ic v(xcell7.q)={vdd} v(xcell7.qb)=0
.ic v(xcell8.q)={vdd} v(xcell8.qb)=0
.ic v(xcell9.q)=0 v(xcell9.qb)={vdd}
.ic v(xcell10.q)={vdd} v(xcell10.qb)=0
.ic v(xcell11.q)=0 v(xcell11.qb)={vdd}
.ic v(xcell12.q)=0 v(xcell12.qb)={vdd}
.ic v(xcell13.q)={vdd} v(xcell13.qb)=0
.ic v(xcell14.q)=0 v(xcell14.qb)={vdd}
.ic v(xcell15.q)={vdd} v(xcell15.qb)=0

.control
set num_threads=1
save v(xpub0.g) v(ml_pub) v(sml_pub) v(xcell0.g) v(ml_cell) v(sml_cell) v(xpub0.q) v(xcell0.q)
tran 5p 4.4n

meas tran g_pub find v(xpub0.g) at=4.2n
meas tran ml_pub find v(ml_pub) at=4.2n
meas tran sml_pub find v(sml_pub) at=4.2n
let sml_ratio_pub = -1
if ml_pub > 0.01
  let sml_ratio_pub = sml_pub / ml_pub
end
echo "sml_ratio_pub = $&sml_ratio_pub"

meas tran g_cell find v(xcell0.g) at=4.2n
meas tran ml_cell find v(ml_cell) at=4.2n
meas tran sml_cell find v(sml_cell) at=4.2n
let sml_ratio_cell = -1
if ml_cell > 0.01
  let sml_ratio_cell = sml_cell / ml_cell
end
echo "sml_ratio_cell = $&sml_ratio_cell"

.endc

.end
