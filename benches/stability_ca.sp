* ca_core loop stability: differential and common-mode loop gain by a Tian probe in the hold configuration
.include $ROOT/ip/ca_core.spice
.include $ROOT/ip/bias.spice
.include ca_core_probed.spice

* BEGIN CIRCUIT
Vsca_dd sca_vdd 0 {vdd}
Vsca_mid sca_midsrc 0 0.9
Rsca_mid sca_midsrc sca_vmid 1k
Isca_ref 0 sca_ibias 10u
Vsca_pd sca_pd 0 0
Vsca_on sca_on 0 {vdd}
Vsca_off sca_off 0 0
Xsca_bias sca_ibias sca_pd sca_vbn sca_vbnc sca_vbpc sca_vbp sca_lpn sca_lpnc sca_lppc sca_lpp sca_vdd 0 bias

* sensor and carrier held at one level
Vsca_plate sca_platesrc 0 0.65
Rsca_plate sca_platesrc sca_plate 100
Vsca_crb sca_crbsrc 0 1.15
Rsca_crb sca_crbsrc sca_crb 100
Csca_s sca_plate sca_inp 25.7f
Csca_p sca_inp 0 10f

* amplifier in hold: reset open, mid trim code, CMFB caps as a continuous divider
* The probes sit between the OTA's output cascodes and everything else on OUTP and OUTN.
* stability.py writes ca_core_probed.spice, the corner's ca_core flattened with the cascodes'
* side of each output on a port of its own.
Xsca_core sca_inp sca_inn sca_outp sca_outn sca_crb sca_vmid sca_on sca_off sca_off sca_off sca_off
+ sca_off sca_on sca_on sca_off sca_vbn sca_vbnc sca_vbpc sca_vbp sca_pd sca_vdd 0 sca_ap sca_an
+ ca_core_probed
Vsca_zp sca_outp sca_ap dc 0 ac 0
Vsca_zn sca_outn sca_an dc 0 ac 0
Isca_zp 0 sca_ap dc 0 ac 0
Isca_zn 0 sca_an dc 0 ac 0

* DC operating point only
* The inputs and the CMFB node have no DC path in hold, so teraohm paths and a CM level shift
* set the bias point and leave every loop open above 1 Hz. CMC takes 10 MOhm instead, because
* the off power-down clamp leaks up to 0.22 nA into it, which a teraohm path turns into volts.
Rsca_dcp sca_outn sca_inp 1T
Rsca_dcpm sca_inp sca_vmid 1T
Rsca_dcn sca_outp sca_inn 1T
Rsca_dcnm sca_inn sca_vmid 1T
Esca_cm sca_cmset 0 vol='(v(sca_outp) + v(sca_outn)) / 2 - v(sca_vmid) + v(sca_vbn)'
Rsca_cm sca_cmset xsca_core.cmc 10Meg

* window load, the demodulator's resistance and three 7.3 pF parts a side, opened for the unloaded case
Rsca_lp sca_outp sca_lpfp 500
Rsca_ln sca_outn sca_lpfn 500
Xsca_lp1 sca_lpfp sca_vmid sky130_fd_pr__cap_mim_m3_1 W=60.27 L=60.27
Xsca_lp2 sca_lpfp sca_vmid sky130_fd_pr__cap_mim_m3_1 W=60.27 L=60.27
Xsca_lp3 sca_lpfp sca_vmid sky130_fd_pr__cap_mim_m3_1 W=60.27 L=60.27
Xsca_ln1 sca_lpfn sca_vmid sky130_fd_pr__cap_mim_m3_1 W=60.27 L=60.27
Xsca_ln2 sca_lpfn sca_vmid sky130_fd_pr__cap_mim_m3_1 W=60.27 L=60.27
Xsca_ln3 sca_lpfn sca_vmid sky130_fd_pr__cap_mim_m3_1 W=60.27 L=60.27
* END CIRCUIT

.control
save sca_ap sca_an sca_outp sca_outn i(Vsca_zp) i(Vsca_zn)
let dm_pm = vector(2)
let dm_ugf = vector(2)
let cm_pm = vector(2)
let cm_ugf = vector(2)
let load = 0
while load < 2
  if load = 1
    alter Rsca_lp = 1e15
    alter Rsca_ln = 1e15
  end

  * differential: antiphase voltage, then antiphase current
  alter @Vsca_zp[acmag] = 0.5
  alter @Vsca_zn[acmag] = -0.5
  alter @Isca_zp[acmag] = 0
  alter @Isca_zn[acmag] = 0
  ac dec 40 1k 10g
  let tv_dm = -(v(sca_ap) - v(sca_an)) / (v(sca_outp) - v(sca_outn))
  set dm_plot = $curplot
  alter @Vsca_zp[acmag] = 0
  alter @Vsca_zn[acmag] = 0
  alter @Isca_zp[acmag] = 0.5
  alter @Isca_zn[acmag] = -0.5
  ac dec 40 1k 10g
  let iy = i(Vsca_zn) - i(Vsca_zp)
  let ti_dm = (1 - iy) / iy
  let tv_dm = {$dm_plot}.tv_dm
  let t_dm = (tv_dm * ti_dm - 1) / (tv_dm + ti_dm + 2)
  set t_plot = $curplot

  * common mode: in-phase voltage, then in-phase current
  alter @Isca_zp[acmag] = 0
  alter @Isca_zn[acmag] = 0
  alter @Vsca_zp[acmag] = 0.5
  alter @Vsca_zn[acmag] = 0.5
  ac dec 40 1k 10g
  let tv_cm = -(v(sca_ap) + v(sca_an)) / (v(sca_outp) + v(sca_outn))
  set cm_plot = $curplot
  alter @Vsca_zp[acmag] = 0
  alter @Vsca_zn[acmag] = 0
  alter @Isca_zp[acmag] = 0.5
  alter @Isca_zn[acmag] = 0.5
  ac dec 40 1k 10g
  let iy = -(i(Vsca_zp) + i(Vsca_zn))
  let ti_cm = (1 - iy) / iy
  let tv_cm = {$cm_plot}.tv_cm
  let t_cm = (tv_cm * ti_cm - 1) / (tv_cm + ti_cm + 2)
  let t_dm = {$t_plot}.t_dm
  alter @Isca_zp[acmag] = 0
  alter @Isca_zn[acmag] = 0

  * unity crossing and phase margin
  let mag_dm = abs(t_dm)
  let ph_dm = 180 / pi * cph(t_dm)
  let mag_cm = abs(t_cm)
  let ph_cm = 180 / pi * cph(t_cm)
  meas ac f_dm when mag_dm = 1 fall = 1
  meas ac p_dm find ph_dm when mag_dm = 1 fall = 1
  meas ac f_cm when mag_cm = 1 fall = 1
  meas ac p_cm find ph_cm when mag_cm = 1 fall = 1
  let dm_pm[load] = 180 + p_dm
  let dm_ugf[load] = f_dm
  let cm_pm[load] = 180 + p_cm
  let cm_ugf[load] = f_cm
  let load = load + 1
end

* FIGURES
let dm_worst = dm_pm[0]
if dm_pm[1] < dm_worst
  let dm_worst = dm_pm[1]
end
let cm_worst = cm_pm[0]
if cm_pm[1] < cm_worst
  let cm_worst = cm_pm[1]
end
let loaded_dm = dm_pm[0]
let open_dm = dm_pm[1]
let loaded_cm = cm_pm[0]
let open_cm = cm_pm[1]
let ugf_dm_loaded = dm_ugf[0] / 1e6
let ugf_dm_open = dm_ugf[1] / 1e6
let ugf_cm_loaded = cm_ugf[0] / 1e6
let ugf_cm_open = cm_ugf[1] / 1e6
echo "ca_dm_pm_deg = $&dm_worst"
echo "ca_cm_pm_deg = $&cm_worst"
echo "ca_dm_loaded_pm_deg = $&loaded_dm"
echo "ca_dm_unloaded_pm_deg = $&open_dm"
echo "ca_cm_loaded_pm_deg = $&loaded_cm"
echo "ca_cm_unloaded_pm_deg = $&open_cm"
echo "ca_dm_loaded_ugf_mhz = $&ugf_dm_loaded"
echo "ca_dm_unloaded_ugf_mhz = $&ugf_dm_open"
echo "ca_cm_loaded_ugf_mhz = $&ugf_cm_loaded"
echo "ca_cm_unloaded_ugf_mhz = $&ugf_cm_open"
.endc
.end
