lpf stability: Tian loop gain of the differential and common-mode loops in the transfer configuration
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
Vnsat nsat 0 0.3
Ibnc 0 vbnc 10u
XBNC vbnc vbnc nsat 0 sky130_fd_pr__nfet_01v8 L=0.5 W=5 as=1.45 ad=1.45 ps=10.58 pd=10.58
Vpsat psat 0 {vdd - 0.3}
Ibpc vbpc 0 5u
XBPC vbpc vbpc psat vddb sky130_fd_pr__pfet_01v8 L=0.5 W=5 as=1.45 ad=1.45 ps=10.58 pd=10.58

* STATIC PHASES
* XF closed with the chopper in its CH state, the input parts flipped across C2
Vxf xf 0 {vdd}
Vxfb xfb 0 0
Vs s 0 0
Vsb sb 0 {vdd}
Vch ch 0 {vdd}
Vchb chb 0 0
Vinp inp vmid 0
Vinn inn vmid 0

* BEGIN CIRCUIT
XOTA sumn sump ap an cmcb ch chb vbn vbnc vbpc vbp vdd 0 lpf_ota
XCMFB bp bn cmca vmid vbn s sb vdd 0 lpf_cmfb
XNET inp inn sump sumn bp bn vmid s sb s sb s sb s sb s sb s sb xf xfb vdd 0 lpf_network
Cloadp bp 0 1p
Cloadn bn 0 1p

* loop-gain probes, differential at the outputs and common-mode at the CMFB
Vprbp bp ap dc 0 ac 0
Vprbn bn an dc 0 ac 0
Iprbp 0 bp dc 0 ac 0
Iprbn 0 bn dc 0 ac 0
Vprbc cmcb cmca dc 0 ac 0
Iprbc 0 cmcb dc 0 ac 0

* The summing nodes and the CMFB node hold charge only. These inductors give
* them the operating point that the clocked circuit settles to and are open
* above 1 Hz. Teraohm paths lost the operating point to the tens of pA that the
* off well switches leak at fast_hot.
Ldcp sump bp 1e9
Ldcn sumn bn 1e9
Bcm cmtarget 0 V = (v(bp) + v(bn)) / 2 + v(vbn) - v(vmid)
Lcm cmca cmtarget 1e9
* END CIRCUIT

.control
set units=degrees
save all

* differential loop
alter Vprbp acmag=1
alter Vprbn acmag=-1
ac dec 20 1 10g
let dmv = -(v(ap) - v(an)) / (v(bp) - v(bn))
alter Vprbp acmag=0
alter Vprbn acmag=0
alter Iprbp acmag=1
alter Iprbn acmag=-1
ac dec 20 1 10g
let dmi = (i(Vprbp) - i(Vprbn)) / 2
let dmi = dmi / (1 - dmi)
let dm = (ac1.dmv * dmi - 1) / (ac1.dmv + dmi + 2)
let dm_mag = mag(dm)
let dm_phase = cph(dm)
meas ac dm_ugf when dm_mag=1 fall=1
meas ac dm_phase_ugf find dm_phase at=dm_ugf
let dm_pm = 180 + dm_phase_ugf
let dm_ugf_mhz = dm_ugf / 1e6
echo "lpf_dm_pm_deg = $&dm_pm"
echo "lpf_dm_ugf_mhz = $&dm_ugf_mhz"

* common-mode loop
alter Iprbp acmag=0
alter Iprbn acmag=0
alter Vprbc acmag=1
ac dec 20 1 10g
let cmv = -v(cmca) / v(cmcb)
alter Vprbc acmag=0
alter Iprbc acmag=1
ac dec 20 1 10g
let cmi = i(Vprbc)
let cmi = cmi / (1 - cmi)
let cm = (ac3.cmv * cmi - 1) / (ac3.cmv + cmi + 2)
let cm_mag = mag(cm)
let cm_phase = cph(cm)
meas ac cm_ugf when cm_mag=1 fall=1
meas ac cm_phase_ugf find cm_phase at=cm_ugf
let cm_pm = 180 + cm_phase_ugf
let cm_ugf_mhz = cm_ugf / 1e6
echo "lpf_cm_pm_deg = $&cm_pm"
echo "lpf_cm_ugf_mhz = $&cm_ugf_mhz"
.endc
.end
