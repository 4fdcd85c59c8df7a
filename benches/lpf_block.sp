lpf block bench: DC gain, pole, transfer settling, output common mode, supply current and offset
.include $ROOT/ip/lpf.spice

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vmid mid_src 0 0.9
Rmid mid_src vmid 200

* BIAS
* 5 um replicas at the densities of the bias convention, the finger width of the OTA
Ibn 0 vbn 10u
XBN vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=5 as=1.45 ad=1.45 ps=10.58 pd=10.58
Ibp vbp 0 5u
XBP vbp vbp vddb vddb sky130_fd_pr__pfet_01v8 L=1 W=5 as=1.45 ad=1.45 ps=10.58 pd=10.58
* cascode gates put 0.3 V across the L = 1 um devices
Vnsat nsat 0 0.3
Ibnc 0 vbnc 10u
XBNC vbnc vbnc nsat 0 sky130_fd_pr__nfet_01v8 L=0.5 W=5 as=1.45 ad=1.45 ps=10.58 pd=10.58
Vpsat psat 0 {vdd - 0.3}
Ibpc vbpc 0 5u
XBPC vbpc vbpc psat vddb sky130_fd_pr__pfet_01v8 L=0.5 W=5 as=1.45 ad=1.45 ps=10.58 pd=10.58

* PHASES
* One carrier period is 1 us from the start of h0. Each turn-on comes 5 ns
* after the turn-offs at the same edge. Each input switch opens 3 ns after the
* VMID switch of its part, and XF closes 5 ns after the input switch of S3.
Vs1 s1_src 0 pulse(0 {vdd} 67.5n 1n 1n 247n 500n)
Vs1b s1b_src 0 pulse({vdd} 0 67.5n 1n 1n 247n 500n)
Vs1e s1e_src 0 pulse(0 {vdd} 67.5n 1n 1n 244n 500n)
Vs1eb s1eb_src 0 pulse({vdd} 0 67.5n 1n 1n 244n 500n)
Vs2 s2_src 0 pulse(0 {vdd} 67.5n 1n 1n 309.5n 500n)
Vs2b s2b_src 0 pulse({vdd} 0 67.5n 1n 1n 309.5n 500n)
Vs2e s2e_src 0 pulse(0 {vdd} 67.5n 1n 1n 306.5n 500n)
Vs2eb s2eb_src 0 pulse({vdd} 0 67.5n 1n 1n 306.5n 500n)
Vs3 s3_src 0 pulse(0 {vdd} 67.5n 1n 1n 372n 500n)
Vs3b s3b_src 0 pulse({vdd} 0 67.5n 1n 1n 372n 500n)
Vs3e s3e_src 0 pulse(0 {vdd} 67.5n 1n 1n 369n 500n)
Vs3eb s3eb_src 0 pulse({vdd} 0 67.5n 1n 1n 369n 500n)
Vxf xf_src 0 pulse(0 {vdd} 445.5n 1n 1n 116n 500n)
Vxfb xfb_src 0 pulse({vdd} 0 445.5n 1n 1n 116n 500n)
Vch ch_src 0 pulse(0 {vdd} 67.5n 1n 1n 499n 1u)
Vchb chb_src 0 pulse({vdd} 0 67.5n 1n 1n 499n 1u)
Rs1 s1_src s1 100
Rs1b s1b_src s1b 100
Rs1e s1e_src s1e 100
Rs1eb s1eb_src s1eb 100
Rs2 s2_src s2 100
Rs2b s2b_src s2b 100
Rs2e s2e_src s2e 100
Rs2eb s2eb_src s2eb 100
Rs3 s3_src s3 100
Rs3b s3b_src s3b 100
Rs3e s3e_src s3e 100
Rs3eb s3eb_src s3eb 100
Rxf xf_src xf 100
Rxfb xfb_src xfb 100
Rch ch_src ch 100
Rchb chb_src chb 100

* INPUT
* The demodulated charge amplifier output: 2A in the W1 window and zero in W2,
* from 30 us on, so the sampled mean is A.
.param amp=0.1
Vinp inp_src vmid pulse(0 {amp} 30.04u 5n 5n 415n 1u)
Vinn inn_src vmid pulse(0 {-amp} 30.04u 5n 5n 415n 1u)
Rinp inp_src inp 500
Rinn inn_src inn 500

* DUT
XLPF inp inn outp outn vmid s1 s1b s1e s1eb s2 s2b s2e s2eb s3 s3b s3e s3eb xf xfb ch chb
+ vbn vbnc vbpc vbp vdd 0 lpf
Cloadp outp 0 1p
Cloadn outn 0 1p
.ic v(outp)=0.9 v(outn)=0.9 v(xlpf.sump)=0.9 v(xlpf.sumn)=0.9

.tran 2n 90u 0 10n
.save v(outp) v(outn) v(inp_src) v(inn_src) i(Vdd)

.control
run
let vout = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
let idd = -i(Vdd)

* offset and supply current before the step, over whole periods
meas tran offset avg vout from=25u to=30u
meas tran iavg avg idd from=20u to=30u

* final value and two points of the step for the time constant
meas tran final avg vout from=85u to=90u
meas tran early avg vout from=34u to=35u
meas tran late avg vout from=49u to=50u
meas tran common avg vcm from=85u to=90u
let vin = v(inp_src) - v(inn_src)
meas tran window find vin at=85.2u

* Transfer settling in the first period of the step, where each flip moves the output most.
* The error is what the output still had to move when XF opened, against its level 140 ns
* later, when the OTA only holds.
meas tran xf_before find vout at=30.44u
meas tran xf_end find vout at=30.56u
meas tran xf_settled find vout at=30.7u
let xf_step_mv = (xf_settled - xf_before) * 1e3
let xf_error_pct = 100 * (xf_settled - xf_end) / (xf_settled - xf_before)

let gain = (final - offset) / (window / 2)
let tau_us = 15 / ln((final - early) / (final - late))
let pole_khz = 1e3 / (2 * pi * tau_us)
let idd_ua = iavg * 1e6
let offset_mv = offset * 1e3
echo "lpf_dc_gain_vv = $&gain"
echo "lpf_tau_us = $&tau_us"
echo "lpf_pole_khz = $&pole_khz"
echo "lpf_out_cm_v = $&common"
echo "lpf_idd_ua = $&idd_ua"
echo "lpf_offset_mv = $&offset_mv"
echo "lpf_xf_step_mv = $&xf_step_mv"
echo "lpf_xf_error_pct = $&xf_error_pct"
.endc
.end
