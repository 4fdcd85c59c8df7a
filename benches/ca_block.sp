* ca_core block bench: gain, remainder at the releases into the window load, supply current, output common mode
.include $ROOT/ip/ca_core.spice
.include $ROOT/ip/bias.spice
.include $ROOT/ip/demod.spice

.param precharge=0 pre1p=0.9 pre1n=0.9 pre2p=0.9 pre2n=0.9
.param code=14    ; the corner's trim code: tt 14, slow_cold 2, fast_hot 29

* SUPPLIES AND REFERENCES
Vddl vddl 0 {vdd}
Vddu vddu 0 {vdd}
Vddb vddb 0 {vdd}
Vmid mid 0 0.9

* CLOCKS
* One carrier period is 1 us with the rising edge at t = 0. RST (and the CMFB refresh) covers
* h15 and ends 5 ns before the edge. Every turn-on is delayed by 5 ns after the edge it follows.
Vplate platesrc 0 pulse(0.65 1.15 0 1n 1n 499n 1u)
Vcrb crbsrc 0 pulse(1.15 0.65 0 1n 1n 499n 1u)
Vrst rstsrc 0 pulse(0 {vdd} 938n 1n 1n 55n 1u)
Vrstb rstbsrc 0 pulse({vdd} 0 938n 1n 1n 55n 1u)
Vw1 w1src 0 pulse(0 {vdd} 130n 1n 1n 306.5n 1u)
Vw1b w1bsrc 0 pulse({vdd} 0 130n 1n 1n 306.5n 1u)
Vw2 w2src 0 pulse(0 {vdd} 630n 1n 1n 306.5n 1u)
Vw2b w2bsrc 0 pulse({vdd} 0 630n 1n 1n 306.5n 1u)
Vpre1 pre1src 0 pulse(0 {precharge * vdd} 67.5n 1n 1n 53n 1u)
Vpre1b pre1bsrc 0 pulse({vdd} {vdd - precharge * vdd} 67.5n 1n 1n 53n 1u)
Vpre2 pre2src 0 pulse(0 {precharge * vdd} 567.5n 1n 1n 53n 1u)
Vpre2b pre2bsrc 0 pulse({vdd} {vdd - precharge * vdd} 567.5n 1n 1n 53n 1u)
Vxf xfsrc 0 pulse(0 {vdd} 442.5n 1n 1n 113n 500n)
Vxfb xfbsrc 0 pulse({vdd} 0 442.5n 1n 1n 113n 500n)

* part releases, the VMID side 3 ns ahead of the input side
Vs1t s1tsrc 0 pulse(0 {vdd} 67.5n 1n 1n 243.5n 500n)
Vs1tb s1tbsrc 0 pulse({vdd} 0 67.5n 1n 1n 243.5n 500n)
Vs1b s1bsrc 0 pulse(0 {vdd} 67.5n 1n 1n 240.5n 500n)
Vs1bb s1bbsrc 0 pulse({vdd} 0 67.5n 1n 1n 240.5n 500n)
Vs2t s2tsrc 0 pulse(0 {vdd} 67.5n 1n 1n 306n 500n)
Vs2tb s2tbsrc 0 pulse({vdd} 0 67.5n 1n 1n 306n 500n)
Vs2b s2bsrc 0 pulse(0 {vdd} 67.5n 1n 1n 303n 500n)
Vs2bb s2bbsrc 0 pulse({vdd} 0 67.5n 1n 1n 303n 500n)
Vs3t s3tsrc 0 pulse(0 {vdd} 67.5n 1n 1n 368.5n 500n)
Vs3tb s3tbsrc 0 pulse({vdd} 0 67.5n 1n 1n 368.5n 500n)
Vs3b s3bsrc 0 pulse(0 {vdd} 67.5n 1n 1n 365.5n 500n)
Vs3bb s3bbsrc 0 pulse({vdd} 0 67.5n 1n 1n 365.5n 500n)
Vpd pd 0 0
Vtrim4 trim4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
Vtrim3 trim3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
Vtrim2 trim2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vtrim1 trim1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vtrim0 trim0 0 {vdd * (code - 2 * floor(code / 2))}

* COMMON-MODE START
* The CMFB node has no DC path, so for the first 2 us a bench switch of 10 kOhm holds each
* copy's CMC where the CMFB will keep it, and the 8 us run then starts near its settled state.
Vcmstart cmstart 0 pulse(1 0 2u 1n 1n 1 2)
.model cmstart_switch sw(vt=0.5 vh=0.1 ron=10k roff=1e15)
Ecm_l cmset_l 0 vol='(v(outp_l) + v(outn_l)) / 2 - v(vmid_l) + v(vbn_l)'
Scm_l cmset_l xca_l.cmc cmstart 0 cmstart_switch
Ecm_u cmset_u 0 vol='(v(outp_u) + v(outn_u)) / 2 - v(vmid_u) + v(vbn_u)'
Scm_u cmset_u xca_u.cmc cmstart 0 cmstart_switch

* LOADED COPY
Iref_l 0 ibias_l 10u
Xbias_l ibias_l pd vbn_l vbnc_l vbpc_l vbp_l lpn_l lpnc_l lppc_l lpp_l vddb 0 bias
Rmid_l mid vmid_l 1k
Rplate_l platesrc plate_l 100
Rcrb_l crbsrc crb_l 100
Rrst_l rstsrc rst_l 100
Rrstb_l rstbsrc rstb_l 100
Csl plate_l inp_l 25.7f
Cpl inp_l 0 10f
Xca_l inp_l inn_l outp_l outn_l crb_l vmid_l trim4 trim3 trim2 trim1 trim0 rst_l rstb_l rst_l rstb_l
+ vbn_l vbnc_l vbpc_l vbp_l pd vddl 0 ca_core

* DEMODULATOR AND PARTS
* Three 7.3 pF parts a side, bottom-plate sampled at the ends of h4, h5 and h6 (h12, h13, h14)
* and cleared to VMID in XF as the LPF transfer leaves them.
Rw1 w1src w1 100
Rw1b w1bsrc w1b 100
Rw2 w2src w2 100
Rw2b w2bsrc w2b 100
Xdemod outp_l outn_l lpfp lpfn w1 w1b w2 w2b vddl 0 demod
Rxf xfsrc xf 100
Rxfb xfbsrc xfb 100
Rs1t s1tsrc s1t 100
Rs1tb s1tbsrc s1tb 100
Rs1b s1bsrc s1b 100
Rs1bb s1bbsrc s1bb 100
Rs2t s2tsrc s2t 100
Rs2tb s2tbsrc s2tb 100
Rs2b s2bsrc s2b 100
Rs2bb s2bbsrc s2bb 100
Rs3t s3tsrc s3t 100
Rs3tb s3tbsrc s3tb 100
Rs3b s3bsrc s3b 100
Rs3bb s3bbsrc s3bb 100
Xpp1 tp1 bp1 sky130_fd_pr__cap_mim_m3_1 W=60.27 L=60.27
Xpp2 tp2 bp2 sky130_fd_pr__cap_mim_m3_1 W=60.27 L=60.27
Xpp3 tp3 bp3 sky130_fd_pr__cap_mim_m3_1 W=60.27 L=60.27
Xpn1 tn1 bn1 sky130_fd_pr__cap_mim_m3_1 W=60.27 L=60.27
Xpn2 tn2 bn2 sky130_fd_pr__cap_mim_m3_1 W=60.27 L=60.27
Xpn3 tn3 bn3 sky130_fd_pr__cap_mim_m3_1 W=60.27 L=60.27
Xsp1t lpfp tp1 s1t s1tb vddl 0 demod_tg
Xsp1b vmid_l bp1 s1b s1bb vddl 0 demod_tg
Xsp2t lpfp tp2 s2t s2tb vddl 0 demod_tg
Xsp2b vmid_l bp2 s2b s2bb vddl 0 demod_tg
Xsp3t lpfp tp3 s3t s3tb vddl 0 demod_tg
Xsp3b vmid_l bp3 s3b s3bb vddl 0 demod_tg
Xsn1t lpfn tn1 s1t s1tb vddl 0 demod_tg
Xsn1b vmid_l bn1 s1b s1bb vddl 0 demod_tg
Xsn2t lpfn tn2 s2t s2tb vddl 0 demod_tg
Xsn2b vmid_l bn2 s2b s2bb vddl 0 demod_tg
Xsn3t lpfn tn3 s3t s3tb vddl 0 demod_tg
Xsn3b vmid_l bn3 s3b s3bb vddl 0 demod_tg
Xxp1t vmid_l tp1 xf xfb vddl 0 demod_tg
Xxp1b vmid_l bp1 xf xfb vddl 0 demod_tg
Xxp2t vmid_l tp2 xf xfb vddl 0 demod_tg
Xxp2b vmid_l bp2 xf xfb vddl 0 demod_tg
Xxp3t vmid_l tp3 xf xfb vddl 0 demod_tg
Xxp3b vmid_l bp3 xf xfb vddl 0 demod_tg
Xxn1t vmid_l tn1 xf xfb vddl 0 demod_tg
Xxn1b vmid_l bn1 xf xfb vddl 0 demod_tg
Xxn2t vmid_l tn2 xf xfb vddl 0 demod_tg
Xxn2b vmid_l bn2 xf xfb vddl 0 demod_tg
Xxn3t vmid_l tn3 xf xfb vddl 0 demod_tg
Xxn3b vmid_l bn3 xf xfb vddl 0 demod_tg

* PRECHARGE STAND-IN
* Bench sources behind 50 Ohm and a switch set the parts in h1 and h9 to the level that the
* unloaded copy reaches at the last release, so the amplifier settles only the remainder.
Rpre1 pre1src pre1 100
Rpre1b pre1bsrc pre1b 100
Rpre2 pre2src pre2 100
Rpre2b pre2bsrc pre2b 100
Vlev1p lev1p_src 0 {pre1p}
Vlev1n lev1n_src 0 {pre1n}
Vlev2p lev2p_src 0 {pre2p}
Vlev2n lev2n_src 0 {pre2n}
Rlev1p lev1p_src lev1p 50
Rlev1n lev1n_src lev1n 50
Rlev2p lev2p_src lev2p 50
Rlev2n lev2n_src lev2n 50
Xpre1p lev1p lpfp pre1 pre1b vddl 0 demod_tg
Xpre1n lev1n lpfn pre1 pre1b vddl 0 demod_tg
Xpre2p lev2p lpfp pre2 pre2b vddl 0 demod_tg
Xpre2n lev2n lpfn pre2 pre2b vddl 0 demod_tg

* UNLOADED COPY
Iref_u 0 ibias_u 10u
Xbias_u ibias_u pd vbn_u vbnc_u vbpc_u vbp_u lpn_u lpnc_u lppc_u lpp_u vddu 0 bias
Rmid_u mid vmid_u 1k
Rplate_u platesrc plate_u 100
Rcrb_u crbsrc crb_u 100
Rrst_u rstsrc rst_u 100
Rrstb_u rstbsrc rstb_u 100
Csu plate_u inp_u 25.7f
Cpu inp_u 0 10f
Xca_u inp_u inn_u outp_u outn_u crb_u vmid_u trim4 trim3 trim2 trim1 trim0 rst_u rstb_u rst_u rstb_u
+ vbn_u vbnc_u vbpc_u vbp_u pd vddu 0 ca_core

.control
set num_threads=1
save v(outp_l) v(outn_l) v(outp_u) v(outn_u) v(tp1) v(bp1) v(tp2) v(bp2) v(tp3) v(bp3)
+ v(tn1) v(bn1) v(tn2) v(bn2) v(tn3) v(bn3) i(Vddl) i(Vddb)
let cases = vector(3)
let cases[0] = 20.7f
let cases[1] = 25.7f
let cases[2] = 30.7f
let step_u = vector(3)
let step_1 = vector(3)
let step_2 = vector(3)
let step_3 = vector(3)
let final1p = vector(3)
let final1n = vector(3)
let final2p = vector(3)
let final2n = vector(3)
let idd_ca = 0
let vcm = 0
let level = 0
let pass = 0
while pass < 2
  let index = 0
  while index < 3
    let value = cases[index]
    alter Csl = $&value
    alter Csu = $&value
    if pass = 1
      let level = final1p[index]
      alterparam pre1p = $&level
      let level = final1n[index]
      alterparam pre1n = $&level
      let level = final2p[index]
      alterparam pre2p = $&level
      let level = final2n[index]
      alterparam pre2n = $&level
      alterparam precharge = 1
      reset
      alter Csl = $&value
      alter Csu = $&value
    end
    tran 0.5n 8u 0 1n
    let d1 = v(tp1) - v(bp1) - v(tn1) + v(bn1)
    let d2 = v(tp2) - v(bp2) - v(tn2) + v(bn2)
    let d3 = v(tp3) - v(bp3) - v(tn3) + v(bn3)
    let du = v(outp_u) - v(outn_u)

    * unloaded output settled at the last release, parts held after it
    meas tran u1 find du at=7.4375u
    meas tran u2 find du at=7.9375u
    meas tran a1 find d1 at=7.440u
    meas tran a2 find d1 at=7.940u
    meas tran b1 find d2 at=7.440u
    meas tran b2 find d2 at=7.940u
    meas tran c1 find d3 at=7.440u
    meas tran c2 find d3 at=7.940u
    let step_u[index] = u1 - u2
    let step_1[index] = a1 - a2
    let step_2[index] = b1 - b2
    let step_3[index] = c1 - c2
    if pass = 0
      meas tran p1 find v(outp_u) at=7.4375u
      meas tran n1 find v(outn_u) at=7.4375u
      meas tran p2 find v(outp_u) at=7.9375u
      meas tran n2 find v(outn_u) at=7.9375u
      let final1p[index] = p1
      let final1n[index] = n1
      let final2p[index] = n2
      let final2n[index] = p2
    end
    if index = 1
      meas tran iddl avg i(Vddl) from=7u to=8u
      let cm_l = (v(outp_l) + v(outn_l)) / 2
      meas tran vcm_avg avg cm_l from=7u to=8u
      let idd_ca = -iddl
      let vcm = vcm_avg
    end
    let index = index + 1
  end

  * FIGURES
  let gain2 = (step_u[2] - step_u[0]) / 10 * 1e3
  let gain1 = gain2 / 2
  let err1 = ((step_1[2] - step_1[0]) / 10 * 1e3 / gain2 - 1) * 100
  let err2 = ((step_2[2] - step_2[0]) / 10 * 1e3 / gain2 - 1) * 100
  let err3 = ((step_3[2] - step_3[0]) / 10 * 1e3 / gain2 - 1) * 100
  let offset = step_u[1] / gain2 * 1e3
  let idd_ua = idd_ca * 1e6
  if pass = 0
    echo "ca_gain2q_mv_ff = $&gain2"
    echo "ca_gain_mv_ff = $&gain1"
    echo "ca_settle312_err_pct = $&err1"
    echo "ca_settle375_err_pct = $&err2"
    echo "ca_settle437_err_pct = $&err3"
    echo "ca_midcode_offset_ff = $&offset"
    echo "ca_idd_ua = $&idd_ua"
    echo "ca_out_cm_v = $&vcm"
  else
    echo "ca_pre_settle312_err_pct = $&err1"
    echo "ca_pre_settle375_err_pct = $&err2"
    echo "ca_pre_settle437_err_pct = $&err3"
  end
  let pass = pass + 1
end
.endc
.end
