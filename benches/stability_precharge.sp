precharge stability: Tian loop gain of each half in its driving configuration, and output noise
.include $ROOT/ip/precharge.spice
.include $ROOT/ip/lpf.spice
.include $ROOT/ip/bias.spice
.include $ROOT/ip/vmid.spice

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vrefh refh_src 0 1.15
Vrefl refl_src 0 0.65
Rrefh refh_src refh 50
Rrefl refl_src refl 50
Xvmid refh refl vmid vbp pd vddb 0 vmid

* BIAS
Ibias 0 ibias 10u
Cibias ibias 0 2p
Vpd pd 0 0
Xbias ibias pd ca_vbn ca_vbnc ca_vbpc ca_vbp vbn lp_vbnc lp_vbpc vbp vddb 0 bias

* STATIC PHASES
* PRE and the part switches closed, CAR high
.param level=0.9
Vpre pre 0 {vdd}
Vpreb preb 0 0
Vs s 0 {vdd}
Vsb sb 0 0
Vinp inp_src 0 {level}
Vinn inn_src 0 {level}
Rinp inp_src inp 1k
Rinn inn_src inn 1k

* BEGIN CIRCUIT
XBQ vbpq vbnq vbn vbp vdd 0 precharge_bias
XHP inp bp ap pre preb vbn vbp vbpq vbnq vdd 0 precharge_half
XHN inn bn an pre preb vbn vbp vbpq vbnq vdd 0 precharge_half

* loop-gain probes between each output and its load and feedback
Vprbp bp ap dc 0 ac 0
Vprbn bn an dc 0 ac 0
Iprbp 0 bp dc 0 ac 0
Iprbn 0 bn dc 0 ac 0

* three 7.3 pF parts a side on the LPF's sampling switches
XP1 bp tp1 s sb vddb 0 lpf_tg_sample
XP2 bp tp2 s sb vddb 0 lpf_tg_sample
XP3 bp tp3 s sb vddb 0 lpf_tg_sample
XN1 bn tn1 s sb vddb 0 lpf_tg_sample
XN2 bn tn2 s sb vddb 0 lpf_tg_sample
XN3 bn tn3 s sb vddb 0 lpf_tg_sample
XQP1 vmid qp1 s sb vddb 0 lpf_tg_sample
XQP2 vmid qp2 s sb vddb 0 lpf_tg_sample
XQP3 vmid qp3 s sb vddb 0 lpf_tg_sample
XQN1 vmid qn1 s sb vddb 0 lpf_tg_sample
XQN2 vmid qn2 s sb vddb 0 lpf_tg_sample
XQN3 vmid qn3 s sb vddb 0 lpf_tg_sample
XCP1 tp1 qp1 sky130_fd_pr__cap_mim_m3_1 W=60.27 L=60.27
XCP2 tp2 qp2 sky130_fd_pr__cap_mim_m3_1 W=60.27 L=60.27
XCP3 tp3 qp3 sky130_fd_pr__cap_mim_m3_1 W=60.27 L=60.27
XCN1 tn1 qn1 sky130_fd_pr__cap_mim_m3_1 W=60.27 L=60.27
XCN2 tn2 qn2 sky130_fd_pr__cap_mim_m3_1 W=60.27 L=60.27
XCN3 tn3 qn3 sky130_fd_pr__cap_mim_m3_1 W=60.27 L=60.27
Cwp bp 0 60f  $ wire and open demodulator
Cwn bn 0 60f  $ wire and open demodulator
* END CIRCUIT

.control
set units=degrees
save all
op
let idd_pre_ua = -i(Vdd) * 1e6
let offset_p_mv = (v(bp) - v(inp)) * 1e3
let offset_n_mv = (v(bn) - v(inn)) * 1e3
echo "idd_pre_ua = $&idd_pre_ua"
echo "offset_p_mv = $&offset_p_mv"
echo "offset_n_mv = $&offset_n_mv"

* DIFFERENTIAL LOOP
alter Vprbp acmag=1
alter Vprbn acmag=-1
ac dec 20 1k 10g
let dmv = -(v(ap) - v(an)) / (v(bp) - v(bn))
alter Vprbp acmag=0
alter Vprbn acmag=0
alter Iprbp acmag=1
alter Iprbn acmag=-1
ac dec 20 1k 10g
let dmi = (i(Vprbp) - i(Vprbn)) / 2
let dmi = dmi / (1 - dmi)
let dm = (ac1.dmv * dmi - 1) / (ac1.dmv + dmi + 2)
let dm_mag = mag(dm)
let dm_phase = cph(dm)
meas ac dm_ugf when dm_mag=1 fall=1
meas ac dm_phase_ugf find dm_phase at=dm_ugf
let dm_gain_db = db(dm_mag[0])
let dm_pm = 180 + dm_phase_ugf
let dm_ugf_mhz = dm_ugf / 1e6
echo "pc_dm_pm_deg = $&dm_pm"
echo "pc_dm_ugf_mhz = $&dm_ugf_mhz"
echo "pc_dm_gain_db = $&dm_gain_db"

* COMMON-MODE LOOP
alter Iprbp acmag=0
alter Iprbn acmag=0
alter Vprbp acmag=1
alter Vprbn acmag=1
ac dec 20 1k 10g
let cmv = -(v(ap) + v(an)) / (v(bp) + v(bn))
alter Vprbp acmag=0
alter Vprbn acmag=0
alter Iprbp acmag=1
alter Iprbn acmag=1
ac dec 20 1k 10g
let cmi = (i(Vprbp) + i(Vprbn)) / 2
let cmi = cmi / (1 - cmi)
let cm = (ac3.cmv * cmi - 1) / (ac3.cmv + cmi + 2)
let cm_mag = mag(cm)
let cm_phase = cph(cm)
meas ac cm_ugf when cm_mag=1 fall=1
meas ac cm_phase_ugf find cm_phase at=cm_ugf
let cm_pm = 180 + cm_phase_ugf
let cm_ugf_mhz = cm_ugf / 1e6
echo "pc_cm_pm_deg = $&cm_pm"
echo "pc_cm_ugf_mhz = $&cm_ugf_mhz"
.endc
.end
