Clock generator in d_cosim with clkdrv: phase pattern, non-overlap and driver current

.include $ROOT/ip/clkdrv.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vdrv vdd_drv 0 {vdd}

* PADS
Vclk clk_src 0 pulse(0 {vdd} 0 2n 2n 60.5n 125n)
Rclk clk_src clk8 50
Vpd pd_src 0 pwl(0 {vdd} 2.02u {vdd} 2.022u 0)
Rpd pd_src pd 1k
Cpad1 clk8 0 1p
Cpad2 pd 0 1p

* LOGIC
abridge_in [clki pdi] [clki_d pdi_d] bridge_in
acore [clki_d pdi_d] [car_d rst_d w1_d w2_d s1_d s2_d s3_d xf_d ch_d] clkgen_logic
abridge_out [car_d rst_d w1_d w2_d s1_d s2_d s3_d xf_d ch_d]
+ [l_car l_rst l_w1 l_w2 l_s1 l_s2 l_s3 l_xf l_ch] bridge_out
.model bridge_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})
.model clkgen_logic d_cosim simulation="$ROOT/build/clkgen/clkgen.so"
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

* DRIVERS
Xdrv clk8 pd clki pdi l_car l_rst l_w1 l_w2 l_s1 l_s2 l_s3 l_xf l_ch
+ car carb rst rstb w1 w1b w2 w2b s1 s1b s2 s2b s3 s3b xf xfb ch chb vdd_drv 0 clkdrv

* SWITCH GATE LOADS
* carrier and demod lines from their sizes plus 20 fF of wire, the others at the top of the
* range the reset and LPF switches may take
.param cother=200f
Cl01 car 0 25f
Cl02 carb 0 25f
Cl03 rst 0 {cother}
Cl04 rstb 0 {cother}
Cl05 w1 0 45f
Cl06 w1b 0 115f
Cl07 w2 0 45f
Cl08 w2b 0 115f
Cl09 s1 0 {cother}
Cl10 s1b 0 {cother}
Cl11 s2 0 {cother}
Cl12 s2b 0 {cother}
Cl13 s3 0 {cother}
Cl14 s3b 0 {cother}
Cl15 xf 0 {cother}
Cl16 xfb 0 {cother}
Cl17 ch 0 {cother}
Cl18 chb 0 {cother}

.tran 0.5n 6u
.save v(vdd) v(car) v(carb) v(rst) v(rstb) v(w1) v(w1b) v(w2) v(w2b) v(s1) v(s1b) v(s2) v(s2b)
+ v(s3) v(s3b) v(xf) v(xfb) v(ch) v(chb) i(Vdrv)

.control
run
meas tran vsupply find v(vdd) at=1u
let vdd = vsupply
let half = vdd/2

* PATTERN
* Each mask holds the expected level in half-slots h0..h15 (bit k = h_k). Sampling the
* period that starts at 4.25 us leaves two periods after the release of PD.
let start = 4.25u
let slot = 62.5n
set lines = ( car carb rst rstb w1 w1b w2 w2b s1 s1b s2 s2b s3 s3b xf xfb ch chb )
set masks = ( 255 65280 32768 32767 126 65409 32256 33279 7710 57825 15934 49601 32382 33153 33153 32382 510 65025 )
let errors = 0
let line = 1
while line <= 18
  let mask = $masks[$&line]
  let k = 0
  while k < 16
    let at = start + (k + 0.5)*slot
    meas tran level find v($lines[$&line]) at=$&at
    let expected = floor(mask/2^k) - 2*floor(mask/2^(k+1))
    if abs(level - expected*vdd) > 0.1*vdd
      let errors = errors + 1
      echo "pattern: $lines[$&line] wrong in h$&k"
    end
    let k = k + 1
  end
  let line = line + 1
end
echo "pattern_errors = $&errors"

* NON-OVERLAP
* At every CLK8 edge of the sampled period, the earliest turn-on is compared with the latest
* turn-off. Turn-off is P falling or PB rising through VDD/2, whichever is later, and turn-on
* the earlier of P rising and PB falling. CAR and CARB are separate phases with no PB line.
set phases = ( car carb rst w1 w2 s1 s2 s3 xf ch )
set inverse = ( none none rstb w1b w2b s1b s2b s3b xfb chb )
set levels = ( 255 65280 32768 126 32256 7710 15934 32382 33153 510 )
let gap = 1
let k = 0
while k < 16
  let before = k - 1 + 16*(k = 0)
  let td = start + k*slot - 10n
  let latest_off = 0
  let earliest_on = 1
  let phase = 1
  while phase <= 10
    let mask = $levels[$&phase]
    let now = floor(mask/2^k) - 2*floor(mask/2^(k+1))
    let was = floor(mask/2^before) - 2*floor(mask/2^(before+1))
    if was > now
      meas tran edge when v($phases[$&phase])=half fall=1 td=$&td
      if edge > latest_off
        let latest_off = edge
      end
      if phase > 2
        meas tran edge when v($inverse[$&phase])=half rise=1 td=$&td
        if edge > latest_off
          let latest_off = edge
        end
      end
    end
    if now > was
      meas tran edge when v($phases[$&phase])=half rise=1 td=$&td
      if edge < earliest_on
        let earliest_on = edge
      end
      if phase > 2
        meas tran edge when v($inverse[$&phase])=half fall=1 td=$&td
        if edge < earliest_on
          let earliest_on = edge
        end
      end
    end
    let phase = phase + 1
  end
  if latest_off > 0 and earliest_on < 1
    let gap_here = earliest_on - latest_off
    echo "edge h$&k: $&gap_here"
    if gap_here < gap
      let gap = gap_here
    end
  end
  let k = k + 1
end
let min_gap_ns = gap*1e9
echo "min_gap_ns = $&min_gap_ns"

* EDGES
* 10 to 90% of every line in the sampled period; a missing edge reads as 1 s
let edge_low = 0.1*vdd
let edge_high = 0.9*vdd
let slowest = 0
let line = 1
while line <= 18
  let rise_time = 1
  meas tran rise_time trig v($lines[$&line]) val=$&edge_low rise=1 td=$&start targ v($lines[$&line]) val=$&edge_high rise=1 td=$&start
  let fall_time = 1
  meas tran fall_time trig v($lines[$&line]) val=$&edge_high fall=1 td=$&start targ v($lines[$&line]) val=$&edge_low fall=1 td=$&start
  if rise_time > slowest
    let slowest = rise_time
  end
  if fall_time > slowest
    let slowest = fall_time
  end
  let line = line + 1
end
let edge_max_ns = slowest*1e9
echo "edge_max_ns = $&edge_max_ns"

* PHASE TIMES AND SUPPLY
meas tran car_rise when v(car)=half rise=1 td=$&start
meas tran car_fall when v(car)=half fall=1 td=$&start
let car_high_ns = (car_fall - car_rise)*1e9
meas tran w1_rise when v(w1)=half rise=1 td=$&start
meas tran w1_fall when v(w1)=half fall=1 td=$&start
let w1_high_ns = (w1_fall - w1_rise)*1e9
meas tran carb_rise when v(carb)=half rise=1 td=$&start
let car_on_ns = (car_rise - start)*1e9
let carb_on_ns = (carb_rise - start - 8*slot)*1e9
meas tran rst_rise when v(rst)=half rise=1 td=$&start
meas tran rst_fall when v(rst)=half fall=1 td=$&rst_rise
let rst_high_ns = (rst_fall - rst_rise)*1e9
let stop = start + 16*slot
let first = start - 16*slot
meas tran idd avg i(Vdrv) from=$&first to=$&stop
let idd_ua = -idd*1e6
echo "car_high_ns = $&car_high_ns"
echo "w1_high_ns = $&w1_high_ns"
echo "rst_high_ns = $&rst_high_ns"
echo "car_on_ns = $&car_on_ns"
echo "carb_on_ns = $&carb_on_ns"
echo "idd_ua = $&idd_ua"
.endc
.end
