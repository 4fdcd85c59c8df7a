* ca_core block bench: gain, settling into the LPF load, supply current, output common mode
.include $ROOT/ip/ca_core.spice
.include $ROOT/ip/bias.spice

* SUPPLIES AND REFERENCES
Vddl vddl 0 {vdd}
Vddu vddu 0 {vdd}
Vddb vddb 0 {vdd}
Vmid mid 0 0.9
Vzero zero 0 0

* CLOCKS
* One carrier period is 1 us with the rising edge at t = 0. RST covers h15 and ends 5 ns before
* the edge, CM covers h7-h8 and h15-h0, the load windows cover h1-h6 and h9-h14.
Vplate platesrc 0 pulse(0.65 1.15 0 1n 1n 499n 1u)
Vcrb crbsrc 0 pulse(1.15 0.65 0 1n 1n 499n 1u)
Vrst rstsrc 0 pulse(0 {vdd} 938n 1n 1n 55n 1u)
Vrstb rstbsrc 0 pulse({vdd} 0 938n 1n 1n 55n 1u)
Vcm cmsrc 0 pulse(0 {vdd} 438.5n 1n 1n 122n 500n)
Vcmb cmbsrc 0 pulse({vdd} 0 438.5n 1n 1n 122n 500n)
Vwin win 0 pulse(0 1 63n 0.5n 0.5n 373.5n 500n)
Vxf xf 0 pulse(0 1 438.5n 0.5n 0.5n 122n 500n)
Vpd pd 0 0
Vtrimhi trimhi 0 {vdd}

.model load_switch sw vt=0.5 vh=0.1 ron=500 roff=1e12
.model clear_switch sw vt=0.5 vh=0.1 ron=100 roff=1e12

* LOADED COPY
Iref_l 0 ibias_l 10u
Xbias_l ibias_l pd vbn_l vbnc_l vbpc_l vbp_l lpn_l lpnc_l lppc_l lpp_l vddb 0 bias
Rmid_l mid vmid_l 1k
Rplate_l platesrc plate_l 100
Rcrb_l crbsrc crb_l 100
Rrst_l rstsrc rst_l 100
Rrstb_l rstbsrc rstb_l 100
Rcm_l cmsrc cm_l 100
Rcmb_l cmbsrc cmb_l 100
Csl plate_l inp_l 25.7f
Cpl inp_l 0 10f
Xca_l inp_l inn_l outp_l outn_l crb_l vmid_l trimhi zero zero zero zero rst_l rstb_l cm_l cmb_l
+ vbn_l vbnc_l vbpc_l vbp_l vddl 0 ca_core
* LPF input model: 12.6 pF per side through 500 Ohm in the windows, cleared to VMID in XF
* as the LPF transfer leaves it.
Swp outp_l lpfp win 0 load_switch
Swn outn_l lpfn win 0 load_switch
Clpfp lpfp 0 12.6p
Clpfn lpfn 0 12.6p
Sxp lpfp mid xf 0 clear_switch
Sxn lpfn mid xf 0 clear_switch

* UNLOADED COPY
Iref_u 0 ibias_u 10u
Xbias_u ibias_u pd vbn_u vbnc_u vbpc_u vbp_u lpn_u lpnc_u lppc_u lpp_u vddu 0 bias
Rmid_u mid vmid_u 1k
Rplate_u platesrc plate_u 100
Rcrb_u crbsrc crb_u 100
Rrst_u rstsrc rst_u 100
Rrstb_u rstbsrc rstb_u 100
Rcm_u cmsrc cm_u 100
Rcmb_u cmbsrc cmb_u 100
Csu plate_u inp_u 25.7f
Cpu inp_u 0 10f
Xca_u inp_u inn_u outp_u outn_u crb_u vmid_u trimhi zero zero zero zero rst_u rstb_u cm_u cmb_u
+ vbn_u vbnc_u vbpc_u vbp_u vddu 0 ca_core

.control
save v(outp_l) v(outn_l) v(lpfp) v(lpfn) v(outp_u) v(outn_u) i(Vddl) i(Vddb)
set start = 7u
let cases = vector(3)
let cases[0] = 20.7f
let cases[1] = 25.7f
let cases[2] = 30.7f
let step_u = vector(3)
let step_l312 = vector(3)
let step_l375 = vector(3)
let step_l437 = vector(3)
let idd_ca = 0
let idd_bias = 0
let vcm = 0
let index = 0
while index < 3
  let value = cases[index]
  alter Csl = $&value
  alter Csu = $&value
  tran 0.5n 8u 0 1n
  let du = v(outp_u) - v(outn_u)
  let dl = v(lpfp) - v(lpfn)
  let cm_l = (v(outp_l) + v(outn_l)) / 2
  * unloaded output settled at the last release, load capacitors at each release
  meas tran u1 find du at=7.4375u
  meas tran u2 find du at=7.9375u
  meas tran a1 find dl at=7.3125u
  meas tran a2 find dl at=7.8125u
  meas tran b1 find dl at=7.375u
  meas tran b2 find dl at=7.875u
  meas tran c1 find dl at=7.437u
  meas tran c2 find dl at=7.937u
  let step_u[index] = u1 - u2
  let step_l312[index] = a1 - a2
  let step_l375[index] = b1 - b2
  let step_l437[index] = c1 - c2
  if index = 1
    meas tran iddl avg i(Vddl) from=7u to=8u
    meas tran iddb avg i(Vddb) from=7u to=8u
    meas tran vcm_avg avg cm_l from=7u to=8u
    let idd_ca = -iddl
    let idd_bias = 10u - iddb
    let vcm = vcm_avg
  end
  let index = index + 1
end

* FIGURES
let gain2 = (step_u[2] - step_u[0]) / 10 * 1e3
let gain1 = gain2 / 2
let slope312 = (step_l312[2] - step_l312[0]) / 10 * 1e3
let slope375 = (step_l375[2] - step_l375[0]) / 10 * 1e3
let slope437 = (step_l437[2] - step_l437[0]) / 10 * 1e3
let err312 = (slope312 / gain2 - 1) * 100
let err375 = (slope375 / gain2 - 1) * 100
let err437 = (slope437 / gain2 - 1) * 100
let offset = step_u[1] / gain2 * 1e3
let idd_ua = idd_ca * 1e6
echo "ca_gain2q_mv_ff = $&gain2"
echo "ca_gain_mv_ff = $&gain1"
echo "ca_settle312_err_pct = $&err312"
echo "ca_settle375_err_pct = $&err375"
echo "ca_settle437_err_pct = $&err437"
echo "ca_midcode_offset_ff = $&offset"
echo "ca_idd_ua = $&idd_ua"
let bias_ua = idd_bias * 1e6
echo "bias_idd_ua = $&bias_ua"
echo "ca_out_cm_v = $&vcm"
.endc
.end
