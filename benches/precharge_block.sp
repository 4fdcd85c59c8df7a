precharge block bench: settling of the LPF input parts in PRE, straight and crossed, and supply current
.include $ROOT/ip/precharge.spice
.include $ROOT/ip/lpf.spice
.include $ROOT/ip/demod.spice
.include $ROOT/ip/bias.spice
.include $ROOT/ip/vmid.spice

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vddl vddl 0 {vdd}
Vrefh refh_src 0 1.15
Vrefl refl_src 0 0.65
Rrefh refh_src refh 50
Rrefl refl_src refl 50
Xvmid refh refl vmid vbp pd vddb 0 vmid

* BIAS
* the LPF's lines of the bias block, from a 10 uA reference
Ibias 0 ibias 10u
Cibias ibias 0 2p
Vpd pd 0 0
Xbias ibias pd ca_vbn ca_vbnc ca_vbpc ca_vbp vbn lp_vbnc lp_vbpc vbp vddb 0 bias

* PHASES
* Windows start 67.5 ns after each carrier edge. PRE holds 51.5 ns, the rest of h1 being the
* break-before-make at both of its edges. The parts are preset in h7-h8 and h15-h0 to the level
* that the next window starts from.
Vcar car_src 0 pulse(0 {vdd} 0 1n 1n 499n 1u)
Vcarb carb_src 0 pulse({vdd} 0 0 1n 1n 499n 1u)
Vpre pre_src 0 pulse(0 {vdd} 67.5n 1n 1n 51.5n 500n)
Vpreb preb_src 0 pulse({vdd} 0 67.5n 1n 1n 51.5n 500n)
Vs s_src 0 pulse(0 {vdd} 67.5n 1n 1n 371n 500n)
Vsb sb_src 0 pulse({vdd} 0 67.5n 1n 1n 371n 500n)
Vset set_src 0 pulse(0 {vdd} 445n 1n 1n 116n 500n)
Vsetb setb_src 0 pulse({vdd} 0 445n 1n 1n 116n 500n)
Vzero zero 0 0
Rcar car_src car 100
Rcarb carb_src carb 100
Rpre pre_src pre 100
Rpreb preb_src preb 100
Rs s_src s 100
Rsb sb_src sb 100
Rset set_src set 100
Rsetb setb_src setb 100

* CHARGE AMPLIFIER OUTPUTS AND START LEVELS
* Window k opens at 67.5 + 500 k ns. Its inputs step just after the carrier edge before it and
* its start levels are preset in the phase before it.
* k = 2, 3: differential steps over the whole range, straight then crossed
* k = 4, 5: common-mode steps up to 1.25 V and down to 0.6 V
* k = 6, 7: 0.1 V steps
Vinp inp_src 0 pwl(0 0.9 1.0075u 0.9 1.0085u 1.25 2.0075u 1.25 2.0085u 1.25 2.5075u 1.25 2.5085u 0.6
+ 3.0075u 0.6 3.0085u 1.0)
Vinn inn_src 0 pwl(0 0.9 1.0075u 0.9 1.0085u 0.6 2.0075u 0.6 2.0085u 1.25 2.5075u 1.25 2.5085u 0.6
+ 3.0075u 0.6 3.0085u 0.8)
Rinp inp_src inp 1k
Rinn inn_src inn 1k
Vstp stp_src 0 pwl(0 0.9 0.8u 0.9 0.801u 0.6 1.3u 0.6 1.301u 1.25 1.8u 1.25 1.801u 0.6 2.3u 0.6 2.301u 1.25
+ 2.8u 1.25 2.801u 0.9)
Vstn stn_src 0 pwl(0 0.9 0.8u 0.9 0.801u 1.25 1.3u 1.25 1.301u 0.6 1.8u 0.6 1.801u 0.6 2.3u 0.6 2.301u 1.25
+ 2.8u 1.25 2.801u 0.9)
Rstp stp_src stp 200
Rstn stn_src stn 200

* DUT
XPC inp inn lpinp lpinn car carb pre preb vbn vbp vmid vdd 0 precharge

* LPF INPUT PARTS
* Three 7.3 pF parts a side on the LPF's sampling switches, with the open demodulator.
XDEM inp inn lpinp lpinn zero vddl zero vddl vddl 0 demod
XP1 bp1 tp1 sky130_fd_pr__cap_mim_m3_1 W=60.27 L=60.27
XP2 bp2 tp2 sky130_fd_pr__cap_mim_m3_1 W=60.27 L=60.27
XP3 bp3 tp3 sky130_fd_pr__cap_mim_m3_1 W=60.27 L=60.27
XN1 bn1 tn1 sky130_fd_pr__cap_mim_m3_1 W=60.27 L=60.27
XN2 bn2 tn2 sky130_fd_pr__cap_mim_m3_1 W=60.27 L=60.27
XN3 bn3 tn3 sky130_fd_pr__cap_mim_m3_1 W=60.27 L=60.27
Cbp1 tp1 0 55f  $ met3 plate estimate
Cbp2 tp2 0 55f  $ met3 plate estimate
Cbp3 tp3 0 55f  $ met3 plate estimate
Cbn1 tn1 0 55f  $ met3 plate estimate
Cbn2 tn2 0 55f  $ met3 plate estimate
Cbn3 tn3 0 55f  $ met3 plate estimate
XSP1 lpinp tp1 s sb vddl 0 lpf_tg_sample
XSP2 lpinp tp2 s sb vddl 0 lpf_tg_sample
XSP3 lpinp tp3 s sb vddl 0 lpf_tg_sample
XSN1 lpinn tn1 s sb vddl 0 lpf_tg_sample
XSN2 lpinn tn2 s sb vddl 0 lpf_tg_sample
XSN3 lpinn tn3 s sb vddl 0 lpf_tg_sample
XBP1 vmid bp1 s sb vddl 0 lpf_tg_sample
XBP2 vmid bp2 s sb vddl 0 lpf_tg_sample
XBP3 vmid bp3 s sb vddl 0 lpf_tg_sample
XBN1 vmid bn1 s sb vddl 0 lpf_tg_sample
XBN2 vmid bn2 s sb vddl 0 lpf_tg_sample
XBN3 vmid bn3 s sb vddl 0 lpf_tg_sample
XTP1 stp tp1 set setb vddl 0 lpf_tg_transfer
XTP2 stp tp2 set setb vddl 0 lpf_tg_transfer
XTP3 stp tp3 set setb vddl 0 lpf_tg_transfer
XTN1 stn tn1 set setb vddl 0 lpf_tg_transfer
XTN2 stn tn2 set setb vddl 0 lpf_tg_transfer
XTN3 stn tn3 set setb vddl 0 lpf_tg_transfer
XQP1 vmid bp1 set setb vddl 0 lpf_tg_transfer
XQP2 vmid bp2 set setb vddl 0 lpf_tg_transfer
XQP3 vmid bp3 set setb vddl 0 lpf_tg_transfer
XQN1 vmid bn1 set setb vddl 0 lpf_tg_transfer
XQN2 vmid bn2 set setb vddl 0 lpf_tg_transfer
XQN3 vmid bn3 set setb vddl 0 lpf_tg_transfer
Cwp lpinp 0 20f  $ wire estimate
Cwn lpinn 0 20f  $ wire estimate

.tran 0.2n 3.65u 0 0.5n
.save v(inp) v(inn) v(lpinp) v(lpinn) v(tp1) v(bp1) v(tn1) v(bn1) v(vmid) i(Vdd)

.control
run
let idd = -i(Vdd)
let partp = v(tp1) - v(bp1)
let partn = v(tn1) - v(bn1)

* SUPPLY CURRENT
* idle in PRE of window 1 and off after it
meas tran ion avg idd from=0.575u to=0.618u
meas tran ioff avg idd from=0.7u to=0.9u
let idd_on_ua = ion * 1e6
let idd_off_ua = ioff * 1e6
echo "idd_on_ua = $&idd_on_ua"
echo "idd_off_ua = $&idd_off_ua"

* ERROR AT THE END OF PRE
* In percent of each side's own step, at the LPF input node and as charge on the first part
meas tran tp2 find v(inp) at=1.1190u
meas tran tn2 find v(inn) at=1.1190u
meas tran op2 find v(lpinp) at=1.1190u
meas tran on2 find v(lpinn) at=1.1190u
meas tran qp2 find partp at=1.1190u
meas tran qn2 find partn at=1.1190u
meas tran mid2 find v(vmid) at=1.1190u
let err_p_dm_pct = 100 * (op2 - tp2) / (tp2 - 0.6)
let err_n_dm_pct = 100 * (on2 - tn2) / (tn2 - 1.25)
let part_p_dm_pct = 100 * (qp2 - tp2 + mid2) / (tp2 - 0.6)
let part_n_dm_pct = 100 * (qn2 - tn2 + mid2) / (tn2 - 1.25)
echo "err_p_dm_pct = $&err_p_dm_pct"
echo "err_n_dm_pct = $&err_n_dm_pct"
echo "part_p_dm_pct = $&part_p_dm_pct"
echo "part_n_dm_pct = $&part_n_dm_pct"

meas tran tp3 find v(inn) at=1.6190u
meas tran tn3 find v(inp) at=1.6190u
meas tran op3 find v(lpinp) at=1.6190u
meas tran on3 find v(lpinn) at=1.6190u
meas tran qp3 find partp at=1.6190u
meas tran qn3 find partn at=1.6190u
meas tran mid3 find v(vmid) at=1.6190u
let err_p_dm_x_pct = 100 * (op3 - tp3) / (tp3 - 1.25)
let err_n_dm_x_pct = 100 * (on3 - tn3) / (tn3 - 0.6)
let part_p_dm_x_pct = 100 * (qp3 - tp3 + mid3) / (tp3 - 1.25)
let part_n_dm_x_pct = 100 * (qn3 - tn3 + mid3) / (tn3 - 0.6)
echo "err_p_dm_x_pct = $&err_p_dm_x_pct"
echo "err_n_dm_x_pct = $&err_n_dm_x_pct"
echo "part_p_dm_x_pct = $&part_p_dm_x_pct"
echo "part_n_dm_x_pct = $&part_n_dm_x_pct"

meas tran tp4 find v(inp) at=2.1190u
meas tran tn4 find v(inn) at=2.1190u
meas tran op4 find v(lpinp) at=2.1190u
meas tran on4 find v(lpinn) at=2.1190u
meas tran qp4 find partp at=2.1190u
meas tran qn4 find partn at=2.1190u
meas tran mid4 find v(vmid) at=2.1190u
let err_p_cm_up_pct = 100 * (op4 - tp4) / (tp4 - 0.6)
let err_n_cm_up_pct = 100 * (on4 - tn4) / (tn4 - 0.6)
let part_p_cm_up_pct = 100 * (qp4 - tp4 + mid4) / (tp4 - 0.6)
let part_n_cm_up_pct = 100 * (qn4 - tn4 + mid4) / (tn4 - 0.6)
echo "err_p_cm_up_pct = $&err_p_cm_up_pct"
echo "err_n_cm_up_pct = $&err_n_cm_up_pct"
echo "part_p_cm_up_pct = $&part_p_cm_up_pct"
echo "part_n_cm_up_pct = $&part_n_cm_up_pct"

meas tran tp5 find v(inn) at=2.6190u
meas tran tn5 find v(inp) at=2.6190u
meas tran op5 find v(lpinp) at=2.6190u
meas tran on5 find v(lpinn) at=2.6190u
meas tran qp5 find partp at=2.6190u
meas tran qn5 find partn at=2.6190u
meas tran mid5 find v(vmid) at=2.6190u
let err_p_cm_down_pct = 100 * (op5 - tp5) / (tp5 - 1.25)
let err_n_cm_down_pct = 100 * (on5 - tn5) / (tn5 - 1.25)
let part_p_cm_down_pct = 100 * (qp5 - tp5 + mid5) / (tp5 - 1.25)
let part_n_cm_down_pct = 100 * (qn5 - tn5 + mid5) / (tn5 - 1.25)
echo "err_p_cm_down_pct = $&err_p_cm_down_pct"
echo "err_n_cm_down_pct = $&err_n_cm_down_pct"
echo "part_p_cm_down_pct = $&part_p_cm_down_pct"
echo "part_n_cm_down_pct = $&part_n_cm_down_pct"

meas tran tp6 find v(inp) at=3.1190u
meas tran tn6 find v(inn) at=3.1190u
meas tran op6 find v(lpinp) at=3.1190u
meas tran on6 find v(lpinn) at=3.1190u
meas tran qp6 find partp at=3.1190u
meas tran qn6 find partn at=3.1190u
meas tran mid6 find v(vmid) at=3.1190u
let err_p_small_pct = 100 * (op6 - tp6) / (tp6 - 0.9)
let err_n_small_pct = 100 * (on6 - tn6) / (tn6 - 0.9)
let part_p_small_pct = 100 * (qp6 - tp6 + mid6) / (tp6 - 0.9)
let part_n_small_pct = 100 * (qn6 - tn6 + mid6) / (tn6 - 0.9)
echo "err_p_small_pct = $&err_p_small_pct"
echo "err_n_small_pct = $&err_n_small_pct"
echo "part_p_small_pct = $&part_p_small_pct"
echo "part_n_small_pct = $&part_n_small_pct"

meas tran tp7 find v(inn) at=3.6190u
meas tran tn7 find v(inp) at=3.6190u
meas tran op7 find v(lpinp) at=3.6190u
meas tran on7 find v(lpinn) at=3.6190u
meas tran qp7 find partp at=3.6190u
meas tran qn7 find partn at=3.6190u
meas tran mid7 find v(vmid) at=3.6190u
let err_p_small_x_pct = 100 * (op7 - tp7) / (tp7 - 0.9)
let err_n_small_x_pct = 100 * (on7 - tn7) / (tn7 - 0.9)
let part_p_small_x_pct = 100 * (qp7 - tp7 + mid7) / (tp7 - 0.9)
let part_n_small_x_pct = 100 * (qn7 - tn7 + mid7) / (tn7 - 0.9)
echo "err_p_small_x_pct = $&err_p_small_x_pct"
echo "err_n_small_x_pct = $&err_n_small_x_pct"
echo "part_p_small_x_pct = $&part_p_small_x_pct"
echo "part_n_small_x_pct = $&part_n_small_x_pct"

* LEVELS AND REMAINDER
* Levels reached at the ends of the range, and the largest remainder that the charge
* amplifier has to settle, over every case and both sides.
let level_high_v = (op4 + on4) / 2
let level_low_v = (op5 + on5) / 2
echo "level_high_v = $&level_high_v"
echo "level_low_v = $&level_low_v"
let remainders = vector(12)
let remainders[0] = abs(op2 - tp2)
let remainders[1] = abs(on2 - tn2)
let remainders[2] = abs(op3 - tp3)
let remainders[3] = abs(on3 - tn3)
let remainders[4] = abs(op4 - tp4)
let remainders[5] = abs(on4 - tn4)
let remainders[6] = abs(op5 - tp5)
let remainders[7] = abs(on5 - tn5)
let remainders[8] = abs(op6 - tp6)
let remainders[9] = abs(on6 - tn6)
let remainders[10] = abs(op7 - tp7)
let remainders[11] = abs(on7 - tn7)
let remainder_max_mv = vecmax(remainders) * 1e3
echo "remainder_max_mv = $&remainder_max_mv"
.endc
.end
