moucam encoder smoke test

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include build/moucam_encoder.sp

* use KLU: the default solver's operating point of the encoder collapses at ss_cold
.option klu

.param tr=80p
.csparam vhalf={vdd/2}

Vsupply vdd 0 {vdd}

* clock, rising at 5 ns and every 5 ns after
Vclock clock_n 0 PULSE({vdd} 0 5n {tr} {tr} {2.5n-tr} 5n)
Xclock clk clock_n vdd 0 sg13g2_inv_4

* control drivers
Vreset reset 0 PWL(0 {vdd} 1.5n {vdd} {1.5n+tr} 0 32.5n 0 {32.5n+tr} {vdd} 34n {vdd} {34n+tr} 0)
Xreset rst_n reset vdd 0 sg13g2_inv_1
Venable enable_n 0 PWL(0 0 27.5n 0 {27.5n+tr} {vdd} 32.5n {vdd} {32.5n+tr} 0)
Xenable en enable_n vdd 0 sg13g2_inv_1

* match drivers, high on a source means that word matches
Vidle idle 0 0
Vmatch0 match0 0 PWL(0 0 12.5n 0 {12.5n+tr} {vdd} 17.5n {vdd} {17.5n+tr} 0)
Vmatch3 match3 0 PWL(0 0 32.5n 0 {32.5n+tr} {vdd})
Vmatch5 match5 0 PWL(0 0 22.5n 0 {22.5n+tr} {vdd} 27.5n {vdd} {27.5n+tr} 0)
Vmatch7 match7 0 PWL(0 0 17.5n 0 {17.5n+tr} {vdd} 22.5n {vdd} {22.5n+tr} 0)
Vmatch15 match15 0 PWL(0 0 2.5n 0 {2.5n+tr} {vdd} 7.5n {vdd} {7.5n+tr} 0
+ 27.5n 0 {27.5n+tr} {vdd} 32.5n {vdd} {32.5n+tr} 0)
Xmm0 mm0 match0 vdd 0 sg13g2_inv_1
Xmm1 mm1 idle vdd 0 sg13g2_inv_1
Xmm2 mm2 idle vdd 0 sg13g2_inv_1
Xmm3 mm3 match3 vdd 0 sg13g2_inv_1
Xmm4 mm4 idle vdd 0 sg13g2_inv_1
Xmm5 mm5 match5 vdd 0 sg13g2_inv_1
Xmm6 mm6 idle vdd 0 sg13g2_inv_1
Xmm7 mm7 match7 vdd 0 sg13g2_inv_1
Xmm8 mm8 idle vdd 0 sg13g2_inv_1
Xmm9 mm9 match5 vdd 0 sg13g2_inv_1
Xmm10 mm10 idle vdd 0 sg13g2_inv_1
Xmm11 mm11 idle vdd 0 sg13g2_inv_1
Xmm12 mm12 match5 vdd 0 sg13g2_inv_1
Xmm13 mm13 idle vdd 0 sg13g2_inv_1
Xmm14 mm14 idle vdd 0 sg13g2_inv_1
Xmm15 mm15 match15 vdd 0 sg13g2_inv_1

Xencoder clk rst_n en mm0 mm1 mm2 mm3 mm4 mm5 mm6 mm7 mm8 mm9 mm10 mm11 mm12 mm13 mm14 mm15
+ addr0 addr1 addr2 addr3 hit multi_hit vdd 0 moucam_encoder

* output loads
Caddr0 addr0 0 5f
Caddr1 addr1 0 5f
Caddr2 addr2 0 5f
Caddr3 addr3 0 5f
Chit hit 0 5f
Cmulti_hit multi_hit 0 5f

.control
set num_threads=1
save clk addr0 addr1 addr2 addr3 hit multi_hit
tran 10p 38n

* Expected outputs, one row of addr0 addr1 addr2 addr3 hit multi_hit for each check:
* match at 15, no match, match at 0, match at 7, matches at 5 9 12, EN low,
* reset with no clock, match at 3 after reset. An edge time of 0 marks the reset check.
compose check_time values 7n 12n 17n 22n 27n 32n 33.5n 37n
compose edge_time values 5n 10n 15n 20n 25n 30n 0 35n
compose expected values 1 1 1 1 1 0  0 0 0 0 0 0  0 0 0 0 1 0  1 1 1 0 1 0
+ 1 0 1 0 1 1  1 0 1 0 1 1  0 0 0 0 0 0  1 1 0 0 1 0

let half = vhalf
let errors = 0
let worst = 0
let i = 0
while i < 8
  let check = check_time[i]
  let edge = edge_time[i]
  let start = edge - 0.5n
  let j = 0
  foreach out addr0 addr1 addr2 addr3 hit multi_hit
    let want = expected[i * 6 + j]
    let before = 0
    if i > 0
      let before = expected[(i - 1) * 6 + j]
    end

    * compare output level
    let level = -1
    meas tran level find v($out) at=$&check
    if level < -0.5
      let errors = errors + 1
    else
      if (level > half) ne want
        echo "error: $out at $&check s is $&level V"
        let errors = errors + 1
      end
    end

    * time each output that toggles
    if edge > 0
      if want ne before
        let delay = -1
        meas tran delay trig v(clk) val=$&half rise=1 td=$&start targ v($out) val=$&half cross=1 td=$&start
        if delay < 0
          let errors = errors + 1
          let worst = 1
        else
          if delay > worst
            let worst = delay
          end
        end
      end
    end
    let j = j + 1
  end
  let i = i + 1
end

let clk_to_q_ps = worst * 1e12
echo "errors = $&errors"
echo "clk_to_q_ps = $&clk_to_q_ps"
.endc

.end
