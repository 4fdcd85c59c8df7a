Clock generator in d_cosim with clkdrv: phase pattern, non-overlap, bottom-plate lead and driver current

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
acore [clki_d pdi_d] [car_d rst_d pre_d w1_d w2_d s1_d s2_d s3_d xf_d ch_d] clkgen_logic
abridge_out [car_d rst_d pre_d w1_d w2_d s1_d s2_d s3_d xf_d ch_d]
+ [l_car l_rst l_pre l_w1 l_w2 l_s1 l_s2 l_s3 l_xf l_ch] bridge_out
.model bridge_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})
.model clkgen_logic d_cosim simulation="$ROOT/build/clkgen/clkgen.so"
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

* DRIVERS
Xdrv clk8 pd clki pdi l_car l_rst l_pre l_w1 l_w2 l_s1 l_s2 l_s3 l_xf l_ch
+ car carb rst rstb pre preb w1 w1b w2 w2b s1 s1b s1e s1eb s2 s2b s2e s2eb s3 s3b s3e s3eb
+ xf xfb ch chb cm cmb lcm lcmb vdd_drv 0 clkdrv

* SWITCH GATE LOADS
* carrier (with the precharge input crossing) and demod lines from their sizes plus 20 fF of
* wire, the others at the top of the range the reset, precharge and LPF switches may take
.param cother=200f
Cl01 car 0 35f
Cl02 carb 0 35f
Cl03 rst 0 {cother}
Cl04 rstb 0 {cother}
Cl05 pre 0 {cother}
Cl06 preb 0 {cother}
Cl07 w1 0 45f
Cl08 w1b 0 115f
Cl09 w2 0 45f
Cl10 w2b 0 115f
Cl11 s1 0 {cother}
Cl12 s1b 0 {cother}
Cl13 s1e 0 {cother}
Cl14 s1eb 0 {cother}
Cl15 s2 0 {cother}
Cl16 s2b 0 {cother}
Cl17 s2e 0 {cother}
Cl18 s2eb 0 {cother}
Cl19 s3 0 {cother}
Cl20 s3b 0 {cother}
Cl21 s3e 0 {cother}
Cl22 s3eb 0 {cother}
Cl23 xf 0 {cother}
Cl24 xfb 0 {cother}
Cl25 ch 0 {cother}
Cl26 chb 0 {cother}
Cl27 cm 0 {cother}
Cl28 cmb 0 {cother}
Cl29 lcm 0 {cother}
Cl30 lcmb 0 {cother}

.tran 0.5n 6u
.save v(vdd) v(car) v(carb) v(rst) v(rstb) v(pre) v(preb) v(w1) v(w1b) v(w2) v(w2b)
+ v(s1) v(s1b) v(s1e) v(s1eb) v(s2) v(s2b) v(s2e) v(s2eb) v(s3) v(s3b) v(s3e) v(s3eb)
+ v(xf) v(xfb) v(ch) v(chb) v(cm) v(cmb) v(lcm) v(lcmb) i(Vdrv)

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
set lines = ( car carb rst rstb pre preb w1 w1b w2 w2b s1 s1b s1e s1eb s2 s2b s2e s2eb s3 s3b s3e s3eb xf xfb ch chb cm cmb lcm lcmb )
set masks = ( 255 65280 32768 32767 514 65021 124 65411 31744 33791 7710 57825 7710 57825 15934 49601 15934 49601 32382 33153 32382 33153 33153 32382 510 65025 32768 32767 32382 33153 )
let errors = 0
let line = 1
while line <= 30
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
set phases = ( car carb rst pre w1 w2 s1 s1e s2 s2e s3 s3e xf ch cm lcm )
set inverse = ( none none rstb preb w1b w2b s1b s1eb s2b s2eb s3b s3eb xfb chb cmb lcmb )
set levels = ( 255 65280 32768 514 124 31744 7710 7710 15934 15934 32382 32382 33153 510 32768 32382 )
let gap = 1
let k = 0
while k < 16
  let before = k - 1 + 16*(k = 0)
  let td = start + k*slot - 10n
  let latest_off = 0
  let earliest_on = 1
  let phase = 1
  while phase <= 16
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

* CMFB PAIRS
* Each CMFB line and its inverse must cross VDD/2 together, at both edges.
set pairs = ( cm lcm )
set pairs_b = ( cmb lcmb )
let skew_max = 0
let pair = 1
while pair <= 2
  let up = 1
  meas tran up when v($pairs[$&pair])=half rise=1 td=$&start
  let down_b = -1
  meas tran down_b when v($pairs_b[$&pair])=half fall=1 td=$&start
  let down = 1
  meas tran down when v($pairs[$&pair])=half fall=1 td=$&start
  let up_b = -1
  meas tran up_b when v($pairs_b[$&pair])=half rise=1 td=$&start
  let skew_here = abs(up - down_b)
  if abs(down - up_b) > skew_here
    let skew_here = abs(down - up_b)
  end
  echo "pair $pairs[$&pair]: $&skew_here"
  if skew_here > skew_max
    let skew_max = skew_here
  end
  let pair = pair + 1
end
let pair_skew_ns = skew_max*1e9
echo "pair_skew_ns = $&pair_skew_ns"

* BOTTOM-PLATE LEAD
* From the VMID-side switch open (the later of E falling and EB rising) to the input switch
* starting to open (the earlier of P falling and PB rising), at both releases of each part.
* Every edge is preset to a value no real edge gives, so a missing one shows in the figures.
set inputs = ( s1 s2 s3 )
set inputs_b = ( s1b s2b s3b )
set earlies = ( s1e s2e s3e )
set earlies_b = ( s1eb s2eb s3eb )
set releases = ( 5 6 7 )
let lead_min = 1
let lead_max = -1
let part = 1
while part <= 3
  let release = $releases[$&part]
  while release < 16
    let td = start + release*slot - 10n
    let early_off = 1
    meas tran early_off when v($earlies[$&part])=half fall=1 td=$&td
    let early_b_off = 1
    meas tran early_b_off when v($earlies_b[$&part])=half rise=1 td=$&td
    let input_off = -1
    meas tran input_off when v($inputs[$&part])=half fall=1 td=$&td
    let input_b_off = -1
    meas tran input_b_off when v($inputs_b[$&part])=half rise=1 td=$&td
    let vmid_open = early_off
    if early_b_off > vmid_open
      let vmid_open = early_b_off
    end
    let input_open = input_off
    if input_b_off < input_open
      let input_open = input_b_off
    end
    let lead_here = input_open - vmid_open
    echo "lead $inputs[$&part] h$&release: $&lead_here"
    if lead_here < lead_min
      let lead_min = lead_here
    end
    if lead_here > lead_max
      let lead_max = lead_here
    end
    let release = release + 8
  end
  let part = part + 1
end
let bottom_lead_min_ns = lead_min*1e9
let bottom_lead_max_ns = lead_max*1e9
echo "bottom_lead_min_ns = $&bottom_lead_min_ns"
echo "bottom_lead_max_ns = $&bottom_lead_max_ns"

* EDGES
* 10 to 90% of every line in the sampled period; a missing edge reads as 1 s
let edge_low = 0.1*vdd
let edge_high = 0.9*vdd
let slowest = 0
let line = 1
while line <= 30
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

* The reset must be over, RSTB included, before the next rising carrier edge.
meas tran rstb_rise when v(rstb)=half rise=1 td=$&rst_rise
meas tran car_next when v(car)=half rise=1 td=$&rst_rise
let rst_end = rst_fall
if rstb_rise > rst_end
  let rst_end = rstb_rise
end
let rst_lead_ns = (car_next - rst_end)*1e9
let stop = start + 16*slot
let first = start - 16*slot
meas tran idd avg i(Vdrv) from=$&first to=$&stop
let idd_ua = -idd*1e6
echo "car_high_ns = $&car_high_ns"
echo "w1_high_ns = $&w1_high_ns"
echo "rst_high_ns = $&rst_high_ns"
echo "rst_lead_ns = $&rst_lead_ns"
echo "car_on_ns = $&car_on_ns"
echo "carb_on_ns = $&carb_on_ns"
echo "idd_ua = $&idd_ua"
.endc
.end
