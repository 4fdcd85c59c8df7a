lpf noise: .noise estimate of the OTA in the transfer configuration, each chopper state static
.include $ROOT/ip/lpf.spice
.option noiseout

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
Vnsat nsat 0 0.3
Ibnc 0 vbnc 10u
XBNC vbnc vbnc nsat 0 sky130_fd_pr__nfet_01v8 L=0.5 W=5 as=1.45 ad=1.45 ps=10.58 pd=10.58
Vpsat psat 0 {vdd - 0.3}
Ibpc vbpc 0 5u
XBPC vbpc vbpc psat vddb sky130_fd_pr__pfet_01v8 L=0.5 W=5 as=1.45 ad=1.45 ps=10.58 pd=10.58

* STATIC PHASES
* XF closed with the input parts flipped across C2
Vxf xf 0 {vdd}
Vxfb xfb 0 0
Vs s 0 0
Vsb sb 0 {vdd}
Vch ch 0 {vdd}
Vchb chb 0 0
Vinp inp vmid 0
Vinn inn vmid 0

* DUT
* Vnoise sits in series with one OTA input, so inoise is the OTA input-referred
* density in its closed loop.
XOTA sumn_ota sump bp bn cmc ch chb vbn vbnc vbpc vbp vdd 0 lpf_ota
Vnoise sumn_ota sumn dc 0 ac 1
XCMFB bp bn cmc vmid vbn s sb vdd 0 lpf_cmfb
XNET inp inn sump sumn bp bn vmid s sb s sb s sb s sb s sb s sb xf xfb vdd 0 lpf_network
Cloadp bp 0 1p
Cloadn bn 0 1p

* Charge-only nodes get their clocked operating point through inductors, which are noiseless and
* open above 1 Hz. Teraohm paths lost the operating point to the tens of pA that the off well
* switches leak at fast_hot.
Ldcp sump bp 1e9
Ldcn sumn bn 1e9
Bcm cmtarget 0 V = (v(bp) + v(bn)) / 2 + v(vbn) - v(vmid)
Lcm cmc cmtarget 1e9

.control
op
set supply = $&v(vdd)
echo "noise figures below are estimates from .noise with the chopper held static"

* state 1 is CH high, state 0 is CH low
set spectra = noise1
foreach state 1 0
  if $state = 0
    alter Vch dc = 0
    alter Vchb dc = $supply
  end
  noise v(bp, bn) Vnoise dec 10 1 10meg 1
  setplot $spectra

  * sweep points 10, 30 and 60 are 10 Hz, 1 kHz and 1 MHz
  let in_10hz = inoise_spectrum[10] * 1e9
  let in_1khz = inoise_spectrum[30] * 1e9
  let in_1mhz = inoise_spectrum[60] * 1e9
  let out_10hz = onoise_spectrum[10] * 1e9

  * Flicker of the core devices, which sit between the choppers, moves to
  * 500 kHz in the clocked circuit, so it is taken out of the 10 Hz figure.
  let chopped = onoise.m.xota.xm1.msky130_fd_pr__nfet_01v8_lvt.1overf[10]^2
  let chopped = chopped + onoise.m.xota.xm2.msky130_fd_pr__nfet_01v8_lvt.1overf[10]^2
  let chopped = chopped + onoise.m.xota.xm3.msky130_fd_pr__pfet_01v8.1overf[10]^2
  let chopped = chopped + onoise.m.xota.xm4.msky130_fd_pr__pfet_01v8.1overf[10]^2
  let chopped = chopped + onoise.m.xota.xm9.msky130_fd_pr__nfet_01v8.1overf[10]^2
  let chopped = chopped + onoise.m.xota.xm10.msky130_fd_pr__nfet_01v8.1overf[10]^2
  let chopped = chopped + onoise.m.xota.xm5.msky130_fd_pr__pfet_01v8.1overf[10]^2
  let chopped = chopped + onoise.m.xota.xm6.msky130_fd_pr__pfet_01v8.1overf[10]^2
  let chopped = chopped + onoise.m.xota.xm7.msky130_fd_pr__nfet_01v8.1overf[10]^2
  let chopped = chopped + onoise.m.xota.xm8.msky130_fd_pr__nfet_01v8.1overf[10]^2
  let residual_out = sqrt(onoise_spectrum[10]^2 - chopped)
  let residual_in = residual_out * in_10hz / out_10hz * 1e9
  let residual_zf = residual_out / 25e-3 * 1e6
  let residual_out_nv = residual_out * 1e9

  echo "lpf_est_ch{$state}_in_10hz_nv_rthz = $&in_10hz"
  echo "lpf_est_ch{$state}_in_1khz_nv_rthz = $&in_1khz"
  echo "lpf_est_ch{$state}_in_1mhz_nv_rthz = $&in_1mhz"
  echo "lpf_est_ch{$state}_out_10hz_nv_rthz = $&out_10hz"
  echo "lpf_est_ch{$state}_chopped_in_10hz_nv_rthz = $&residual_in"
  echo "lpf_est_ch{$state}_chopped_out_10hz_nv_rthz = $&residual_out_nv"
  echo "lpf_est_ch{$state}_chopped_10hz_zf_rthz = $&residual_zf"
  set spectra = noise3
end
.endc
.end
