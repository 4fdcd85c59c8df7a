# Design notes

Design failures met while building Sanquil, each with its cause and the fix. Figures name the run that
showed them.

## Charge amplifier could not settle a 12.6 pF LPF input

The first LPF took C1 = 12.6 pF per side (three 4.2 pF parts) with C2 = 194 pF. In `benches/ca_block.sp`
(schematic) the charge amplifier's output was still 21%, 14% and 10% short of its final value at the three
releases at tt, and 31%, 23% and 17% short at fast_hot. INN is held by Ch, so only OUTN feeds back and the
differential loop into 12.6 pF has a time constant near 160 ns. With 4.2 pF per side the error at fast_hot
was still 3.0%, 1.3% and 0.5%.

Fix: C1 is now 3.15 pF per side (three 1.05 pF parts) and C2 48.6 pF, which keeps the 20 kHz pole. The cost
is LPF sampling noise, which rises by a factor of two (kT/C of the smaller C1). A class-AB buffer that
precharges the parts during h1, so that the amplifier settles only the remainder, is the next step if the
noise row needs the larger C1 back.

## LPF transfer into a virtual ground lost 43% of the charge

The planned transfer discharged each held part into the OTA's virtual ground with a separate damping
capacitor C3. With the 40 uA LPF OTA the transfer settled with a time constant of about 90 ns against the
125 ns of XF, and `benches/lpf_block.sp` (tt, schematic) gave a DC gain of 0.57 instead of 1. The loss
depended on gm, so it would have moved with temperature.

Fix: during XF each held part is flipped across C2 (top plate to the output, bottom plate to the summing
node). C1 and C2 then share charge by their ratio, the DC gain is exactly 1 and the pole is
f_s ln(1 + C1/C2) / 2 pi, whatever the OTA's settling when XF ends. C3 is gone. The same bench gives a DC
gain of 0.9955 and a pole of 20.1 kHz at tt.

## LPF chopper at the folding nodes left cascode flicker in band

A chopper at the folding nodes and at the sinks left the cascode devices unchopped. `benches/lpf_noise.sp`
(tt) showed 64 nV/rtHz of flicker at 10 Hz at the output, about 2.5 zF/rtHz. Fix: the chopper sits at the OTA
input and the OTA output, so every OTA device is inside it. Swapping the outputs while the OTA only holds
does not disturb C2, because the summing nodes float then.

## Finger width moves the bias current by 5 to 9 percent

The kit's width bins and finger terms changed the current of an L = 1 um device by 5 to 9% (NMOS) and up to
a factor of two (PMOS, 1 um against 20 um) at the same gate voltage. Every current-source finger in `bias`,
`ca_core` and `lpf` is therefore 4 to 5 um wide, like the bias replicas.

## Whole-channel transient too slow

The first whole-channel run took about 6 s of CPU per simulated microsecond (`benches/supply.sp`, tt, 22 us in
128 s), so a 152 us sine took 9 to 15 minutes. It held 370 transistors, 142 of them in `clkdrv`, and ngspice
took about 1100 time points per microsecond. Two causes: the 5 ns print step of `.tran` also capped the
internal step, and the default charge tolerance (10 fC) forced small steps around every femtocoulomb
transfer.

Fixes: `clkdrv` went to 85 transistors and `carrier` to 8 single-device switches (293 in the channel), every
channel deck sets a 20 ns step ceiling, and `benches/channel.inc` sets `chgtol` to 0.1 pC. The 10 kHz sine at
tt (schematic) gave 24.595 mV/fF with the default tolerance and 24.655 mV/fF with the larger one, a 0.24%
difference, and the run took 5.9 instead of 10.3 minutes (two runs side by side on a loaded machine).

## Sensor current from ddt() leaked charge

The first sensor model drove the current `ddt(Cs V)` from a B source. Two sine runs at tt that differed only
in the charge tolerance gave 16.0 and 26.0 mV/fF. A bench of the model alone (a square wave on the plate,
Cs moving, the sense node on 1 pF) showed that the charge moved by the ddt() source depended on the time
step. ngspice differentiates the expression on its own grid, not with the integration formula of its
capacitors.

Fix: `benches/channel.inc` puts Cs V on a 1 fF integrator node and returns that capacitor's current to the
plate and sense nodes through an F source, so the charge moved is exactly Cs V at any step.

## Noise far over the limit: bias lines and common-mode conversion

The first noise estimate (`noise` bench, tt, schematic) was 31.9 zF/rtHz against the 4.0 limit. The `.noise`
run of the charge amplifier in its window configuration showed 533 nV/rtHz at the LPF input at 1 MHz, the
frequency that the demodulator folds to DC. The largest contributors were the bias block's reference devices
and its 20 kOhm distribution resistors (375, 276 and 218 nV/rtHz), then the amplifier's tail, bottom and top
current sources (107, 83 and 66 nV/rtHz), and only then the input pair (64 nV/rtHz per device). Two causes:

- The bias lines were filtered at 16 MHz (20 kOhm, 0.5 pF), so reference noise at 1 MHz reached every
  current source.
- INN is held by Ch and INP is not, so output common-mode noise returns through Cf+ as a differential input
  and appears almost one to one at the differential output. Tail and bias noise, which a symmetric amplifier
  would reject, are converted.

Attempt 1: the distribution filters are now 200 kOhm and 10 pF (80 kHz). The charge-amplifier term fell from
31.8 to 12.0 zF/rtHz (same `.noise` run, tt). The row stays pending. Next steps are longer, lower-gm current
sources in the amplifier, a CMFB with more loop gain at 1 MHz, and the LPF precharge buffer that would let C1
grow back toward 12.6 pF.

## Gain moved 3% with supply and temperature at tt

The first `gainvt` run at tt (schematic) gave 23.99 mV/fF at 1.62 V and -40 C and 24.73 mV/fF at 1.98 V and
105 C, a 3.0% spread against the 2% row. The charge amplifier alone (`benches/ca_block.sp`, tt) moved its
Q/Cf gain by 0.25% between 1.62 and 1.98 V, and the LPF alone (`benches/lpf_block.sp`, tt) moved its DC
gain by 0.13%, so the loss came from the joint of the two. The LPF input parts are released with their
input and VMID switches opening together, and the 6 um switches left a signal-dependent share of their
channel charge on each 1.05 pF part. That share depends on supply and threshold.

Attempt 1: the input and transfer switches of the parts are now 2 um (`lpf_tg_part`), which still gives an
R C under 6 ns at slow_cold. The same `gainvt` run at tt gave 24.40 to 24.83 mV/fF, a 1.75% spread. Bottom-
plate sampling (the VMID switch opening a few ns before the input switch) would take the signal-dependent
charge out altogether and is the next step.

## Start-up held back by a slow wander of the output

With the bias filters at 80 kHz the channel needs about 20 us after PD falls before the output moves, and it
reaches 99% of its final value (231 mV at Cs = 35.7 fF) about 70 us after the release (`startup`, tt,
schematic). After the LPF part switches went to 2 um the output then wandered by about 2 mV over tens of
microseconds, so the 0.5% band was entered only after 117.6 us at tt and 107.6 us at slow_cold. The same
wander, about 0.1 fF, is the likely floor of the static benches (`linearity` gave 0.44% FS at tt). Its source
is not yet isolated. The row stays pending.

## Charge amplifier layout

The core is drawn by `layout/ca_core.py` as one row of devices under a routing channel, with the
capacitors above the channel. Every net has one met3 track. Devices reach it on met2 risers and
capacitors on met4 drops, so no two nets cross on one layer. The input pair is split into four
halves (ABBA) between two dummies, and Cf, the coupling plate and the bridge columns are mirrored
about the axis of the pair. The switches with a signal on their wells sit in p-well holes over
deep n-well, one deep n-well per n-well net. Figures below come from `benches/ca_gain.sp` at tt,
on the schematic (49.67 mV/fF) and on the extraction that signoff makes of the layout.

- The first extraction gave 17.6 mV/fF, with the outputs near 0.3 V. The bench started from zero
  charge on the CMFB sense caps, and the refresh moves the common mode by only about 4% a period,
  so it had not settled in 6 us. The bench now starts from the settled levels by `.ic`. This was a
  bench fault and hit the schematic too (31.5 mV/fF).
- Magic counts the met4 over met3 inside a capm as wiring on top of the MIM device. A full met4
  top plate added 227 fF from INN to VSS on Ch and 71 fF from OUTP to CMC on the sense cap. Each
  plate is now reached by one via3 near its edge and a short met4 stub from a line beside the
  bottom plate, which encloses the capm by the minimum 0.14 um.
- With the drops of Cf running side by side across the channel, INP to OUTN was 2.4 fF (Cf is
  about 18 fF) and the gain was 44.2 mV/fF. The inputs now take the lowest tracks and the outputs
  the highest, so the two drops of Cf overlap for only a few microns. INP to OUTN is 0.73 fF and the
  gain 48.5 mV/fF. Deleting the INP to OUTN and INN to OUTP wiring from the earlier netlist gave
  50.0 mV/fF, which places the whole loss there.
- The p-well pin of the INP reset switch rose 0.6 um from its RST gate riser. INP to RST was
  2.84 fF against 0.94 fF to RSTB, and the differential output sat at -0.39 V after each reset
  (schematic -0.05 V). The p-well pin now lands beside the drain riser of its own net. INP sees
  1.07 fF to RST and 1.05 fF to RSTB, which cancel, and the output after reset is -0.098 V.

Still open:

- INP carries 43 fF of wiring (17 fF to VSS, 10 fF to VMID, 4 fF to INN) against the 3 fF estimate
  of the schematic. The long met4 drops of Cf and the coupling plate and the p-well hole of the INP
  reset switch over the VMID deep n-well take most of it. This lowers the feedback factor of the
  amplifier and raises its input-referred noise.

- The bridge carries 48 fF of wiring to VMID, 48 fF to VSS and 25 fF to CRB (163 fF in all), mostly
  the fringe of the met4 stubs and lines over its 297 plates (107 fF to VMID before the stubs were
  shortened). This moves Cr and the trim LSB away from their schematic values.
- The gain at the three corners is 48.5, 41.2 and 57.3 mV/fF extracted (tt, slow_cold, fast_hot)
  against 49.7, 42.0 and 59.0 mV/fF on the schematic, 2.0 to 2.9% low. Signoff gives the
  extraction 3727 fF of wiring in all.
- LVS on `ip/ca_core.spice` fails, because its estimated wire loads are ideal capacitors. The checks
  above ran on a copy of the schematic without them.
