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

## Bench bias source drove 60 V into the chip at power-up

The first `benches/channel.inc` fed IBIAS from an ideal 10 uA source with a 10 MOhm shunt. At t = 0 the
supply was still at 0 V, so the operating point pushed the bias lines and both CMC nodes to about 60 V, the
supply carried -3.3 A at 10 ns, and every channel transient spent its first 15 to 20 us discharging that
state. Part of the first start-up figure was this artefact.

Fix: the bias source is a B source from the supply whose current falls to zero as its pin comes within
about 0.1 V of the supply (10 uA x tanh(V(supply, ibias) / 50 mV)), so it cannot pull its pin above VDD.
The references, the clock, PD and the trim pins are scaled by the supply as it ramps. The `startup` bench
saves every node for the first microsecond of an awake run, a PD release and a supply ramp from 0 V, and
prints the largest excursion outside 0 V to VDD.

## Static benches spent most of their time waking up

Every channel bench started with PD released and the LPF at mid-rail, and then waited for the bias
filters and the 20 kHz pole. Each bench that is not about start-up now begins awake: the supply is up
and PD low at t = 0, so the operating point is the running channel, and `.ic` places the LPF outputs at
the output the design expects for the first Cs (Q/Cf from the corner's own Cf and Cr, less 4%). The
trim code is computed in each bench from a short AC run of three `ca_core` copies with the corner's
nominal capacitors (codes 0 and 31, and Cf), so no bench reads another's result.

A whole-channel run at tt with every node saved (25.7 fF, schematic, 16 us) showed that what still
moves after 4 us is the common mode of the LPF summing nodes (0.902 V at 4 us, 0.897 V at 16 us), which
only the charge of each transfer sets, and the charge amplifier's output common mode in its first
8 us (0.885 V to 0.892 V). The differential output follows with about 0.1 mV per microsecond, so static
figures are taken by fitting the period means with a first-order settling rather than by reading the last
period.

## Static figures moved with the charge tolerance

A charge tolerance of 0.1 pC (`chgtol=1e-13`) halves the time points of a channel run, so we checked
once at tt (schematic, `signoff sim` with `SANQUIL_CHGTOL` forcing each setting) whether the static
figures hold with it. They do not:

| bench | default (10 fC) | coarse (0.1 pC) |
|---|---|---|
| `linearity` | 0.308% FS | 0.714% FS |
| `gainvt` | 2.74% (24.12 to 24.79 mV/fF) | 4.65% (23.98 to 25.12 mV/fF) |
| `offset`, nominal sample | code 14, -0.540 fF untrimmed, -0.024 fF trimmed | code 13, -0.655 fF untrimmed, +0.306 fF trimmed |

With the coarse setting the period means jump by about 0.3 mV from period to period, and the
first-order fit of a 10 us window turns that into errors of a few millivolts. The default setting gives
smooth settling. The three static benches therefore run with the default tolerance, at about twice the
CPU time.

The same offset runs showed that the first offset bench turned the code the wrong way (code 18 in
place of 14 at tt, a trimmed offset of -1.15 fF). A negative untrimmed offset means Cr is too large, so
the code must fall. The bench now adds the offset in LSBs to the mid code. Its 1 fF probe step for the
gain was also dropped: from a 10 us window it gave 19.9 to 23.7 mV/fF across samples, so both figures are
now referred to the input with the gain of the corner's nominal Cf.

## Charge amplifier: window noise, the INN hold and the reference bridge

### Window noise

The charge amplifier's sampled noise was estimated by `.noise` of the amplifier in W1 and W2, with the
switches held in each window's state, folded at the three releases and referred to the input at the
variant's own gain. The load is the demodulator and three 7.3 pF parts a side (`benches/ca_noise.py`,
schematic). The input pair is the short LVT pair (L = 0.15 um, W = 9.84 um a side).

| INN | Cf | corner | gain mV/fF | pair thermal | pair flicker | converted CM | current sources | references | amplifier total |
|---|---|---|---|---|---|---|---|---|---|
| held on Ch | 19.6 fF | tt | 24.88 | 2.12 | 0.52 | 0.98 | 2.01 | 0.42 | 3.15 |
| held on Ch | 19.6 fF | fast_hot | 29.41 | 2.17 | 0.48 | 0.82 | 2.02 | 0.35 | 3.14 |
| balanced | 10.0 fF | tt | 24.85 | 2.04 | 0.50 | 0.05 | 1.75 | 0.42 | 2.77 |
| balanced | 10.0 fF | fast_hot | 29.33 | 2.11 | 0.46 | 0.01 | 1.85 | 0.35 | 2.87 |

Figures are zF/rtHz, before the reference bridge below. The balanced input replaces Ch with a
68 fF capacitor matched to INP's total, and its bias point is set by teraohm paths only.

We keep the held INN. The balanced input is 0.27 zF/rtHz lower at fast_hot, but that figure contains
no input common-mode loop. Without one, the input common mode follows Q and gives the square-law
error that the held input avoids. Such a loop is a second amplifier on INP and INN, whose own noise,
settling and bias pins are not in the figure. With the held input the converted common-mode term
is 0.8 to 1.0 zF/rtHz, within its budget line, so the pin list of `ca_core` stays as it is.

The current sources on the OUTP side (bottom sink and top source) give about twice the noise of the
OUTN side, because only OUTN feeds back to INP. They are sized at the bias densities, so their gm
at a given current is fixed by the bias lines.

The pair's flicker noise at 1 MHz is 7.7 nV/rtHz per device against 33.9 nV/rtHz thermal at fast_hot,
and 7.1 against 27.9 at tt, so flicker stays below thermal noise at the carrier.
A wider pair (15 um a side) gave 3.15 against 3.18 zF/rtHz for the amplifier at fast_hot with the
bridge below, so the pair stays at 9.84 um.

### Reference bridge

The first cut drew Cr as one 3.2 um plate and the bank as 2 um units behind a 2 um coupling plate.
At the cap corners the plate edge adds about 5% to the 11.5% density spread, and the 7.75 fF span
could not reach 25.7 fF at both corners (0.53 fF at code 0 at slow_cold and 0.56 fF at code 31 at
fast_hot, offset bench). Large plates alone did not help, because the coupling plate at INP sets
both the edge share and the load on INP. A 2% edge share needs a 10 um coupling plate, which puts
about 200 fF on INP.

Fix: Cr and the bank share one bridge. The coupling plate (4.3 um) connects the bridge node to INP.
On the bridge node sit 86 fixed units to CRB, 31 switched units (2^n on bit n) and 180 shunt
plates of 1 um to VMID, plus the reset switch. The units are 2.5 um squares. Cr is the transfer from
CRB to INP through the bridge. The 1 um shunt plates have a larger edge share than the units and
the coupling plate, so at the cap corners the shunt grows faster than the path, and the edge terms
largely cancel in the transfer. The sizes were searched in `sizing/ca_core.py` for the widest margin
at both corners. The AC transfer from CRB to INP with INP held (ngspice, no amplifier) gives:

| corner | MIM | fixed part fF | LSB fF | Cr at code 31 fF | code for 25.7 fF |
|---|---|---|---|---|---|
| tt | nominal | 22.06 | 0.2565 | 30.01 | 14 |
| slow_cold | high | 25.18 | 0.2927 | 34.25 | 2 |
| fast_hot | low | 19.17 | 0.2229 | 26.08 | 29 |

This leaves 0.52 fF at code 0 (cap high) and 0.38 fF at code 31 (cap low) for mismatch and the
amplifier's own offset. The network loads INP with 63.3 fF instead of 55.7 fF (same AC run, tt),
which raises the amplifier's window noise at fast_hot from 3.14 to 3.18 zF/rtHz (held INN,
`benches/ca_noise.py`).

### CMFB too slow to settle

With the refresh in the reset only, 75 fF refresh caps on 1.6 pF sense caps moved the CMFB by under
5% a period. `benches/ca_block.sp` (tt, schematic) still had its outputs at 0.40 V common mode after
8 us and gave 16.7 mV/fF. In the channel it was worse. The bench's bias source starts the operating
point with about 60 V on VBN and on CMC (the compliance fault of the first-cut review), and CMC has no
DC path, so the sense caps held that charge. The `noise` bench's channel transients (tt) moved only
after about 49 us and gave 3.7 mV/fF at 60 us (13.3 mV/fF with the refresh caps of attempt 1).

Attempt 1: refresh caps of 14 um (400 fF), so each refresh moves a fifth of the error. That still
needs some 50 periods from 60 V.

Attempt 2: CMC switched to VBN during the reset, while the reset switches hold the outputs at VMID.
It failed. The 3.2 pF of sense caps dumped CMC's window excursion onto VBN every period, a
switched-capacitor load of about 300 kOhm on a line filtered through 200 kOhm. VBN moved, and
`benches/ca_block.sp` (tt, schematic, no start switch) gave 3.3 mV/fF with the outputs at 0.62 V
common mode. The switch was removed.

We keep the 400 fF refresh caps. The CA stability deck gives 90.1 deg DM and 71.1 deg CM at tt with
them (`stability`, schematic). The block bench holds each copy's CMC at its target for the first
2 us through a 10 kOhm bench switch, so that its 8 us run starts settled. The channel still needs
a bias source that does not start the operating point at 60 V, because no refresh can remove that
charge within a short run.

### Gain and remainder into the window load

`benches/ca_block.sp` runs a loaded and an unloaded copy of `ca_core` for 8 us at the corner's trim
code. The loaded copy drives the demodulator and three 7.3 pF parts a side, released at 312.5, 375
and 437.5 ns after each carrier edge with the VMID side 3 ns ahead. Bench sources behind 50 Ohm and
a demodulator switch preset the parts in h1 and h9 to the unloaded copy's level at the last
release, in place of the precharge buffer. The remainder is the part's sampled step over Cs = 20.7
to 30.7 fF against the unloaded copy's step (schematic).

| corner | code | Q/Cf mV/fF | offset at the code fF | remainder without precharge % | remainder with bench precharge % | output CM V | supply uA |
|---|---|---|---|---|---|---|---|
| tt | 14 | 24.81 | 0.047 | -49.1, -35.3, -19.4 | -0.10, 0.17, 0.51 | 0.88 | 171.5 |
| slow_cold | 2 | 21.02 | -0.066 | -45.6, -31.3, -15.8 | -0.92, -0.40, 0.19 | 0.88 | 172.4 |
| fast_hot | 29 | 29.41 | 0.057 | -55.3, -42.3, -26.2 | 0.27, 0.37, 0.31 | 0.90 | 174.0 |

The amplifier alone cannot settle 22 pF a side inside a window, so the precharge is needed. With
the bench precharge the mean remainder of the three parts is 0.19% at tt, -0.38% at slow_cold and
0.32% at fast_hot. The bench precharge is ideal in level, so the precharge buffer's own error adds
to these figures.

### Noise estimate

The `noise` bench prints each term on its own, referred to the input over the channel gain that two
static-Cs transients measure. The charge amplifier's terms come from `.noise` in W1 and W2, folded at
the releases, with the window load built from the netlist's LPF parts. The sampled terms come from
the netlist's capacitors: the CMFB refresh step that survives between W1 and W2, the precharge
residue (kT/C of the parts, doubled for the buffer, times the fraction left at the releases with the
window's measured time constant), and kT/C of the LPF parts. The chopped LPF OTA comes from
`benches/lpf_noise.sp`. All of it is an estimate, since ngspice has no periodic noise analysis.

On this branch the LPF parts are still 1.05 pF, and the channel transients do not settle within their
60 us (see the CMFB section above), so the figure is not yet the design's:

| term (tt, schematic) | zF/rtHz |
|---|---|
| pair thermal | 8.06 |
| pair flicker | 1.93 |
| converted common mode | 4.15 |
| amplifier current sources and switches | 7.82 |
| VMID and references | 1.53 |
| CMFB refresh | 0.00 |
| precharge residue | 0.12 |
| LPF parts | 3.87 |
| LPF OTA | 2.04 |
| total | 12.98 |

The measured gain was 13.27 mV/fF against 24.81 mV/fF from the block bench, and the window time
constant into 3.15 pF a side is 60 ns. The CMFB refresh term is zero to the printed precision because
its step has the same transfer in W1 and W2 (1.91 V/V at the LPF input) and cancels.

The same bench was run once at fast_hot on the channel with the enlarged LPF parts (3 x 6.48 pF a
side at cap low) and the precharge buffer, with this `ca_core` (schematic):

| term (fast_hot, schematic) | zF/rtHz |
|---|---|
| pair thermal | 2.62 |
| pair flicker | 0.64 |
| converted common mode | 1.22 |
| amplifier current sources and switches | 2.57 |
| VMID and references | 0.46 |
| CMFB refresh | 0.00 |
| precharge residue | 0.65 |
| LPF parts | 1.00 |
| LPF OTA | 1.46 |
| total | 4.37 |

This misses the 4.0 limit. The channel gain in that run was 23.10 mV/fF, against 29.41 mV/fF from
the block bench at fast_hot, so part of the miss is the channel's unsettled start (the same terms
over 29.4 mV/fF give 3.44). The window time constant into the large parts is 317 ns, which leaves 46%
of the precharge error at the releases, and the LPF OTA term is above its 1.0 budget line. The pair's
flicker noise at 1 MHz is 7.9 nV/rtHz against 31.5 nV/rtHz thermal.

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
- The whole channel loses a fifth of its gain with the extracted core. The `sine` bench at tt gave
  18.45 mV/fF with the core extracted against 23.06 mV/fF on the same schematic without its wire
  estimates (both on the core with 6 um CMFB refresh caps), while the unloaded block gain above
  moved by only 2.6%. The loss is not isolated yet. The slower loop into the demodulator's window
  load, with 43 fF more on INP and about 150 fF on each output, is the first suspect, and
  `benches/ca_block.sp` on the extracted core is the run that would show it.
- The bridge carries 48 fF of wiring to VMID, 48 fF to VSS and 25 fF to CRB (163 fF in all), mostly
  the fringe of the met4 stubs and lines over its 297 plates (107 fF to VMID before the stubs were
  shortened). This moves Cr and the trim LSB away from their schematic values.
- The gain at the three corners is 48.5, 41.2 and 57.3 mV/fF extracted (tt, slow_cold, fast_hot)
  against 49.7, 42.0 and 59.0 mV/fF on the schematic, 2.0 to 2.9% low. Signoff gives the
  extraction 3727 fF of wiring in all.
- LVS on `ip/ca_core.spice` fails, because its estimated wire loads are ideal capacitors. The checks
  above ran on a copy of the schematic without them.

## Output side: precharge buffer, LPF parts and phases

### Precharge buffer too slow to turn on

The first precharge buffer ran each stage from a 10 uA tail into a 42 kOhm load with 0.3 pF from each
output gate to its rail. At the start of PRE the output gates sit at the rails, and the stages slewed them
at about 25 mV/ns, so the output devices conducted only 15 to 20 ns into the 51.5 ns of PRE. In
`benches/precharge_block.sp` (tt, schematic) the 0.6 to 1.25 V step was still 19.5% short when PRE ended and
a 0.1 V step 28% off. The loop had 42 deg (DM) and 37 deg (CM) of phase margin in
`benches/stability_precharge.sp` (tt), because the gate poles sat below the crossover that the 22 pF load
sets.

Fix: 30 uA tails, no gate capacitors and 16 kOhm stage loads. The gate poles then sit above the crossover,
and the gates slew in a few ns. The output replicas were then widened to 3 um, which halves the idle current
of the output devices and took the current in PRE from 167 to 142 uA at tt for 2 mV more remainder. Tails of
20 uA were tried as well and left 61 mV at tt, so they were not kept. With the bias filters described below,
the same benches give:

| corner | worst remainder at the end of PRE | level at 1.25 V | level at 0.6 V | current in PRE / outside | static offset | PM DM / CM |
|---|---|---|---|---|---|---|
| tt | 21.6 mV | 1.2710 V | 0.6009 V | 136 / 3.0 uA | 6.3 mV | 91.2 / 86.3 deg |
| slow_cold | 22.4 mV | 1.2723 V | 0.5958 V | 101 / 2.6 uA | 5.1 mV | 117.4 / 112.2 deg |
| fast_hot | 66.7 mV | 1.2887 V | 0.6402 V | 182 / 17.5 uA | 20.5 mV | 89.8 / 84.5 deg |

The worst case is the full-range step, 0.65 V on each side. At slow_cold every step ends within 25 mV of its
target (22.4 mV), so the range of 0.6 to 1.25 V is reached. The remainder is mostly common mode. At 1.25 V the
PMOS-input stage runs out of headroom, so the NMOS output is left at its idle current and pulls the
overshoot back slowly. At fast_hot the low loop gain (35 dB) leaves a static offset of about 20 mV on
both sides, and the output devices leak 17 uA outside PRE. The charge amplifier settles the remainder from
h2, and the effect on the gain over supply and temperature has not been measured yet.

In the channel the buffer drew 27.5 uA with 30 uA tails and 1.5 um replicas, against the 20 uA that the supply budget gives
it. That run is a copy of `benches/supply.sp` (tt, schematic) with a probe in each block's supply, started
awake (supply and PD settled at t = 0, LPF output and summing nodes preset to 0.9 V) and averaged from 12 to
16 us. With the wider replicas and the 5 pF bias filters described below the same run gives 23.9 uA.

### Bias lines for the precharge buffer

A separate filtered pair in `bias` changed its pins, which every bench that places `bias` would have to
follow. The buffer takes the LPF's lines instead, each through its own 200 kOhm filter inside `precharge`.
With 10 pF in each filter the LPF's lines carried twice their own capacitance. In a copy of
`benches/supply.sp` (tt, schematic) that saved the bias lines, the bench's IBIAS source put 44 V on VBN_LP at
1 us (its missing compliance, as in R13 of the design review), and VBN_LP was still at 4.6 V at 15 us and
1.06 V at 30 us, while VBN_CA was back at 0.96 V by 15 us. The LPF outputs stayed below 0.3 V until 30 us.

Fix: 5 pF in each filter. With 2 pF the kick of the switched tails on the filtered lines cut the current in
PRE from 142 to 121 uA and the worst remainder grew from 20.8 to 32.2 mV (`benches/precharge_block.sp`, tt).
With 5 pF the same bench gives 136 uA and 21.6 mV.

### LPF transfer switches sized for a 250 ns flip

`sizing/lpf.py` sized the transfer switches for a flip of four half-slots, but XF lasts two (125 ns). The
5 um switches give a flip time constant of 30 ns at slow_cold, about 4 time constants in XF. What a flip
leaves on a part is overwritten at the next sample, so it moves the pole and not the DC gain.
`benches/lpf_block.sp` (tt, schematic, 22 pF parts and 338 pF C2 a side) gives a DC gain of 0.9966, a pole
of 20.1 kHz and a transfer error of 0.05%. At slow_cold the same bench gives 0.9958, 20.0 kHz and 0.56%.

### Supply figure taken before the channel is awake

The `supply` bench at tt (schematic) gave 366.1 uA, 86 uA over the 280 uA row that the first cut met with
246.1 uA. Its window (30 to 40 us) still falls inside the channel's wake. A copy of the same deck with a
probe in each block's supply showed the LPF outputs at 0.16 and 0.18 V at 28 us, rising by about 60 mV/us,
and the charge amplifier's outputs near 0.7 V common mode. The precharge buffer moved the parts between the
two levels every half period and drew 151 uA, and the charge amplifier 247 uA. The LPF alone is not the slow
part: a copy of `benches/lpf_block.sp` (tt) with its outputs and summing nodes starting at 0 V reaches 0.85 V
in 4 us. The slow part is the LPF's bias lines, as described above under the bias lines. With the precharge
bias filters at 5 pF the `supply` bench at tt gave 291.8 uA, still 12 uA over the row.

Started awake (supply and PD settled at t = 0, LPF outputs and summing nodes preset to 0.9 V), the probed
deck gave 267.6 uA from VDD plus the 10 uA of IBIAS, so about 278 uA: charge amplifier 181.5, LPF 39.1,
precharge 27.5, bias 12.5 and clkdrv 6.9 uA, with the first precharge replicas. With the wider replicas
and the 5 pF bias filters the same run gave 263.9 uA from VDD, so about 274 uA with IBIAS, and 23.9 uA in
the precharge buffer. That is under the 280 uA row but over the 270 uA budget. The channel benches that start from a preset state must
preset the LPF outputs and summing nodes as well.

### Channel transient seven times slower

The `sine` bench at tt (schematic) gives 24.50 mV/fF with the precharge buffer, the 22 pF parts and the
bottom-plate lines, and took 41.9 CPU-minutes, against 5.9 for the first cut. A 4 us copy of the probed
supply deck took 73.8 s of CPU with the buffer and 59.8 s without it, at about 680 accepted time points and
5 iterations a point per microsecond, so the buffer is not the main cost. The cause is not isolated, and the
channel benches do not fit the CI budget at this speed.

## Channel transient twice as costly with the precharge buffer and the larger parts

The budget of at most 200 CPU-minutes for CI was counted on the first cut's cost per simulated
microsecond. The same 3 us of an awake channel at tt (coarse charge tolerance, `rusage all`, both runs on
one loaded machine) took 15.5 s on the first-cut channel and 30.7 s on the channel with the precharge
buffer, the stacked current sources and the bottom-plate switches: 12819 Newton iterations against 9555,
and 23.3 s against 11.8 s of device evaluation, because the channel now holds more transistors and
takes more steps around each edge. The linearity, gain-drift and noise-gain runs were cut to 8 us, which the new channel allows because a run that starts at the expected output settles as one
LPF pole after its first two periods (`linearity` at tt: 0.3 mV of change per period after 2 us at
30.7 fF, under 0.05 mV at 25.7 fF). The offset pair keeps 12 us runs, because at code 16 a cap corner
puts several femtofarads of offset on the amplifier and an 8 us window was not first order at slow_cold
(sample 6 missed a period mean by 7.1 mV). With 8 us windows the tt sample 4 also read -0.66 fF
trimmed at code 11, where the 12 us runs give -0.13 fF at code 14. The whole CI still needs more than the budget; the figures of the
timed run are in the README.

## Gain drift grew with the precharge buffer

The first `gainvt` run of the channel with the precharge buffer and the 7.3 pF parts (clean-clone
`signoff run`, schematic) gave 4.41% at tt, 5.64% at slow_cold and 9.09% at fast_hot, against 1.75%, 1.49%
and 5.38% for the first cut. The loss is at 105 C at every corner: at fast_hot the gain is 29.33 mV/fF at
1.62 V and -40 C and 26.76 mV/fF at 1.62 V and 105 C. The charge amplifier settles the parts with a time
constant of about 317 ns at fast_hot, so it keeps about half of whatever error the precharge leaves, and the
precharge block bench shows 66.7 mV of remainder at the end of PRE at fast_hot against 21.6 mV at tt. The
remainder and the amplifier's settling both depend on temperature, so the gain does too. The row stays
pending. The next steps are a faster window loop (a larger share of the amplifier's current in the
input pair, or parts released later in the window) and a precharge whose remainder does not grow when hot.

## Gain drift

The channel gain falls at 105 C at every corner. We split the loss with copies of the `gainvt`
channel run at fast_hot process, 1.62 V, -40 and 105 C (schematic, Cs of 20.7 and 30.7 fF, 7 us)
that also save the charge amplifier outputs, the LPF inputs and the part voltages. Each stage is
taken as the change per femtofarad of the W1 sample at four points: the amplifier output at the
end of PRE, the LPF input at the end of PRE, the parts at their releases, and the LPF output.

| stage, fast_hot process, 1.62 V | -40 C | 105 C | change |
|---|---|---|---|
| amplifier output at the end of PRE | 58.63 mV/fF | 56.88 mV/fF | -3.0% |
| precharge remainder (LPF input over amplifier output) | 0.990 | 0.960 | -3.0% |
| window settling (parts over LPF input) | 1.006 | 0.995 | -1.1% |
| LPF and its charge sharing (output over parts) | 0.9970 | 0.9895 | -0.75% |
| channel output | 29.11 mV/fF | 26.95 mV/fF | -7.7% |

The charge of the part and demodulator switches was not measured on its own, so it sits inside
the window and LPF terms. Two causes stand behind these figures:

- The LVT output PMOS of the precharge buffer leaks 3.2 to 4.3 uA into each LPF input at 105 C with
  its gate parked at VDD (device current in the same run), and the leak falls by 3.8 uA/V as the
  node rises. The charge amplifier carries this current through its windows, so its loaded level
  stays about 5% low, and between windows the leak lifts the LPF inputs to 1.4 V. The same device
  leaks 17 pA as a standard-threshold PMOS and 0.4 uA at L = 0.5 um (DC sweep, fast_hot process,
  105 C). The precharge block bench at fast_hot shows this leak as 17.5 uA outside PRE.
- The precharge loop had too little gain when hot. `benches/precharge_block.sp` at fast_hot process
  and 1.62 V ends the 0.1 V steps 5.3% short differentially at 105 C and 1.6% short at -40 C.

The rest comes from the charge amplifier. Its unloaded 2Q/Cf moves only from 58.79 to 58.43 mV/fF
between -40 and 105 C (unloaded copy of `benches/ca_block.sp`, fast_hot process, 1.62 V), but when
hot it is still settling as PRE ends, about 110 ns after the carrier edge, and the parts follow
that level. At ss the clock drivers' turn-on delays grow by about 12 ns from -40 to 105 C, which
takes that time from the amplifier before PRE ends and shortens PRE to 44 ns.

Attempt 1: the output PMOS of each precharge half now has a 48 um standard-threshold header
(`XMH`) that is on in PRE only. Its drop at slow_cold leaves the levels at 0.59 and 1.28 V
(`benches/precharge_block.sp`, slow_cold). `gainvt` at fast_hot (schematic) gave 3.05% (28.40 to
29.27 mV/fF), against 9.01% before. tt and slow_cold were not run with this step alone. Kept.

Attempt 2: the stage loads of the precharge buffer are 32 kOhm (L = 30 um) in place of 16 kOhm,
which raises the DC loop gain from 35.0 to 39.2 dB at fast_hot (`benches/stability_precharge.sp`). In the precharge block bench at fast_hot process and 1.62 V the
differential shortfall of the 0.1 V steps drops to 1.1% at 105 C and 0.3% at -40 C. Current in PRE
rose from 170 to 187 uA there. The same bench gives 84.2 / 79.5 deg (DM / CM) at
fast_hot, 85.7 / 80.3 deg at tt and 115.9 / 109.0 deg at slow_cold. `gainvt` (schematic) gave:

| corner | gain, 1.62 V -40 C | 1.62 V 105 C | 1.98 V -40 C | 1.98 V 105 C | gain_drift |
|---|---|---|---|---|---|
| tt | 24.575 | 24.112 | 24.555 | 24.287 | 1.90% |
| slow_cold | 20.881 | 20.228 | 20.727 | 20.493 | 3.17% |
| fast_hot | 29.248 | 28.481 | 29.349 | 28.759 | 3.00% |

Gains are in mV/fF. The `supply` bench at tt (schematic) gives 256.6 uA against 255.4 uA before. At fast_hot (schematic) `benches/precharge_block.sp` now leaves 39.3 mV at the end of PRE (66.7 before) and draws 3.3 uA outside PRE (17.5 before), and `stability` gives 90.3 / 70.8 deg for the charge amplifier and 88.2 / 90.3 deg for the LPF, with 92.1 / 71.6 and 83.1 / 90.1 deg at slow_cold. The `noise` bench at tt (schematic) gives 3.48 zF/rtHz, with 0.47 zF/rtHz of precharge residue and a measured gain of 24.44 mV/fF. Kept, so the row now meets its limit at tt only. At fast_hot the channel copy
above gives 58.67 and 57.46 mV/fF at the end of PRE, so the amplifier's unfinished settling
(-2.1%) now sets most of the drift, and the precharge adds -1.0%. At slow_cold (same copy, ss)
the amplifier gives -1.2% at the end of PRE, the precharge still loses -2.5% relative to its cold
figure in the shorter PRE, and W2 picks up 0.6% of the W1 signal through the precharge.

What would close the row, none of it made yet:

- A faster charge amplifier in h0 and h1 when hot. Its currents are constant over temperature, so
  the input pair's gm falls by about a third from -40 to 105 C. A bias with a positive temperature
  coefficient, or a larger share of the current in the input pair of `ca_core`, is needed. The
  supply row leaves about 20 uA at tt, so scaling every amplifier current does not fit.
- Clock-driver turn-on delays that do not grow when hot at ss, which would return about 12 ns to
  the amplifier and to PRE without touching the phase order or the 5 ns gaps.

Attempt 3: the charge amplifier takes its bias lines from its own reference, whose current rises
with temperature (CHARGE AMPLIFIER REFERENCE in `bias`). A PFET copy of PREF puts 6.3 uA into a
stack of four L = 1 NFET units, and a 179 um high-poly resistor across the stack takes VGS/R, which
falls when hot. The stack keeps 2.3 uA at tt and 27 C, and more when hot. A copy of it feeds a
two-unit PFET diode, and VBN_CA and VBP_CA are filtered from these two diodes. The LPF and the
precharge buffer keep the fixed lines. The stacks use the same L = 1 units as the amplifier's
stacked sources, because a single long diode did not track them over temperature. R is set so
that NREF_CA and PREF_CA sit within 1 mV of IBIAS and PREF at tt and 27 C. A DC sweep of copies
of the amplifier's stacked tail and top sources on the lines, at each corner's supply, gives:

| process, passives | tail before, -40 / 27 / 105 C | tail now | top source now |
|---|---|---|---|
| tt | 133.6 / 130.3 / 127.6 uA | 114.5 / 129.9 / 146.6 uA | 78.0 / 87.4 / 97.7 uA |
| ss, high | 135.1 / 131.5 / 128.4 uA | 127.7 / 142.0 / 157.3 uA | 85.9 / 94.5 / 104.1 uA |
| ff, low | 132.1 / 129.2 / 126.8 uA | 94.7 / 111.5 / 129.5 uA | 65.5 / 75.9 / 86.7 uA |

At ff with low passives the spread shrinks because the current falls when cold, not because it
rises when hot. `benches/bias_block.sp` (tt) gives 36.2 uA in the bias block against 27.7 uA.

The 12 ns that attempt 2 put on the clock drivers at ss are not in the drivers. A copy of
`clkdrv` alone, driven by ideal L_CAR and L_PRE (ss, high passives, 1.62 V), turns CAR on after
15.8 ns at -40 C and 15.9 ns at 105 C, and PRE after 16.5 and 16.6 ns. The spread comes from the
logic edges. The bench clock is a sine through tanh without breakpoints, ngspice steps over its
2 ns edges in 7 to 14 ns, and the adc_bridge in front of `clkgen` sees each crossing only at the
next time point. In a 2 us copy of the `gainvt` run (ss, 1.62 V, schematic) L_PRE lasted between
52 and 74 ns from one period to the next, and PRE ended 113 ns after the carrier edge at -40 C and
100 ns after it at 105 C. With the clock unit as a pulse source (2 ns edges, so with breakpoints)
L_PRE lasts 61.8 ns in every period and ends 125.0 ns after L_CAR at both temperatures. Every
channel bench carries this jitter, and it moves with any change to the netlist, so small
differences between `gainvt` figures are partly noise. We ran `gainvt` both ways. The pulse clock
is not in `benches/channel.inc`, because it changes every channel figure and took 17% more CPU in
the `gainvt` run at fast_hot (359.7 s against 308.6 s).

`gainvt` (`signoff sim`, schematic), before (main) and with the new reference:

| corner | bench clock, before | bench clock, now | pulse clock, before | pulse clock, now |
|---|---|---|---|---|
| tt | 2.215% | 1.528% | 1.926% | 1.332% |
| slow_cold | 2.591% | 1.325% | 2.248% | 1.236% |
| fast_hot | 2.628% | 1.963% | 2.536% | 2.091% |

The figures before differ from those of attempt 2 (1.90%, 3.17% and 3.00%), because the cascode
bias cells have changed since (below, cascode bias lines) and because of the jitter. The gains now
with the bench clock, in mV/fF:

| corner | 1.62 V -40 C | 1.62 V 105 C | 1.98 V -40 C | 1.98 V 105 C |
|---|---|---|---|---|
| tt | 24.570 | 24.197 | 24.528 | 24.368 |
| slow_cold | 20.768 | 20.495 | 20.759 | 20.606 |
| fast_hot | 29.173 | 28.604 | 29.168 | 28.842 |

The other checks (`signoff sim`, schematic):

| bench | corner | before | now | limit |
|---|---|---|---|---|
| `supply` | tt | 261.9 uA | 269.9 uA | at most 280 |
| `noise` | tt | 3.478 zF/rtHz | 3.485 zF/rtHz | at most 4 |
| `stability`, CA DM / CM | fast_hot | 90.3 / 70.9 deg | 95.9 / 79.0 deg | at least 60 / 45 |
| `stability`, LPF DM / CM | fast_hot | 88.2 / 90.3 deg | 88.2 / 90.3 deg | at least 60 / 45 |
| `stability`, CA DM / CM | slow_cold | 92.2 / 71.6 deg | 92.8 / 71.2 deg | at least 60 / 45 |
| `stability`, LPF DM / CM | slow_cold | 83.1 / 90.1 deg | 83.1 / 90.1 deg | at least 60 / 45 |

The `noise` bench measures a gain of 24.437 mV/fF at tt against 24.457 before, and the `sine`
bench at tt gives 24.443 mV/fF.

Kept. With the bench clock as it was, the row met its limit at every corner, with 0.04% left at
fast_hot. The bench clock is now the pulse source (next note), and with it `gainvt` at fast_hot
(`signoff sim`, schematic, merged design) gives 2.092% (28.587 to 29.192 mV/fF), so the row stays
pending at fast_hot after three attempts. The 105 C gain at fast_hot has barely moved (28.58 to
28.60 mV/fF at 1.62 V), and the precharge and LPF terms of the split above are untouched. The
amplifier's lines now wake from branches of 6.3 and 2.3 uA instead of 10 uA each, so the start-up
figures come from the runs made after this change.

## Bench clock moved the phases by up to 12 ns

The bench clock was a sine through tanh, with 2 ns edges and no breakpoints, chosen to save about a
tenth of the iterations. ngspice stepped over its edges in 7 to 14 ns, and the logic saw each edge at
the next time point, so PRE lasted 52 to 74 ns from period to period (attempt 3 above). A real clock
has no such jitter, and it moved every channel figure with any change to the netlist. The clock unit
in `benches/channel.inc` is now a pulse source with the same 2 ns edges, whose edges are breakpoints.
`gainvt` at fast_hot (`signoff sim`, schematic) took 388.7 s of ngspice CPU with it.

## CMC kicked below ground in power-down

The `startup` bench saves every node for the first microsecond. With the supply up and PD high at t = 0
(clean-clone run, schematic), the charge amplifier's CMC node sat at 8 mV and was kicked to -0.62 V at
21 ns at tt and -0.71 V at fast_hot, which forward-biases the bottom sources' junctions. In power-down
the bias lines are at VSS, so CMC is held only by the CMFB capacitors, and the first clock edges couple
charge onto it. Every other node stayed within 0.22 V of the rails in all three starts.

The same start run alone at tt (the bench's first-microsecond deck outside signoff, same kit header,
schematic) shows which edge does it. In power-down both outputs float up to 1.74 V. At about 16 ns the
first RST turns the output reset on, which pulls them to VMID in about 5 ns, and the 3.2 pF of sense
caps carry that 0.83 V step onto CMC (-0.605 V in that run).

Fix: `ca_core` has a PD pin, driven by PDI, the chip's internal power-down, and `ca_cmfb` clamps CMC
to VSS with an NMOS that is on in power-down only. The clamp must sink about 2.6 pC within the 5 ns
edge, so it is sized by the depth of the dip. We tried these sizes in that deck, with PD high at t = 0
(CMC minimum, schematic):

| clamp W/L (um) | tt | fast_hot | kept |
|---|---|---|---|
| none | -0.605 V | | |
| 1/0.5 | -0.316 V | not run | no |
| 2/0.5 | -0.205 V | not run | no |
| 4/0.5 | -0.121 V | -0.233 V | no, 0.07 V of margin at fast_hot |
| 4/0.15 | -0.053 V | -0.098 V | yes |

The tt figure of the kept size is from the `signoff sim` run below. Off, at 0.7 V on CMC, the clamp
leaks 1.7 pA at tt and 0.22 nA at fast_hot and adds 2.9 fF (tt), from the operating point and AC of
the device alone. Against the sense caps that is under 0.1 mV of common-mode droop per carrier period,
which the refresh in RST takes out.

With the clamp, `signoff sim` of the `startup` bench (schematic) gives the figures below. The wake
times are from the PD release and from the supply ramp.

| corner | excursion_v | worst node | CMC minimum, PD high at t = 0 | wake from PD | wake from ramp |
|---|---|---|---|---|---|
| tt | 0.187 V | clkdrv CH gate, awake start | -0.053 V | 55.7 us | 63.6 us |
| slow_cold | 0.240 V | bias NTRI, PD start | -0.048 V | 55.2 us | 72.1 us |
| fast_hot | 0.173 V | precharge half, PD start | -0.098 V | 56.2 us | 62.1 us |

CMC is no longer the worst node in any start, and every excursion is inside the 0.3 V band. The drawn
core has the clamp beside the bottom sources and a PD port. Magic DRC and netgen LVS against the
schematic copy without wire loads still pass (388 devices and 22 ports), and the extracted `ca_gain`
is 48.50 mV/fF at tt as before.

The clamp's leakage broke the `stability` bench at first, with "measure f_dm out of interval" at tt,
the message that the wide-finger core below also gave (that core was not rerun). The bench sets the
held CMC through 1 TOhm from a CM level shift, so the 0.9 pA of the off clamp pulled CMC 0.9 V low and
the outputs to the rail. That path is now 10 MOhm in `benches/stability_ca.sp`, `benches/noise.py`
and `benches/ca_noise.py`, which holds the shift under 3 mV at fast_hot and is still open far below
every crossing. Without the clamp the change moves the CA margins from 90.14 and 71.10 deg to 90.18
and 71.10 deg (the deck run alone at tt, schematic), because the teraohm path had already let the
switch junctions lift CMC by 29 mV. With the clamp, `signoff sim` of `stability` (schematic) gives:

| corner | CA DM | CA CM | LPF DM | LPF CM |
|---|---|---|---|---|
| tt | 90.18 deg | 71.16 deg | 87.59 deg | 90.09 deg |
| slow_cold | 92.88 deg | 71.56 deg | 83.11 deg | 90.06 deg |
| fast_hot | 90.22 deg | 70.96 deg | 88.16 deg | 90.27 deg |

The `supply` bench at tt (`signoff sim`, schematic) gives 263.69 uA with the clamp against 261.92 uA
on the same bench without it. The difference comes from the start, not from the clamp's current. At
the operating point of an awake run the off clamp is the only DC path of CMC, which starts at 0.52 V
instead of 0.71 V. The first refresh brings it to 0.71 V within 300 ns, and from there it settles
towards 0.70 V over tens of microseconds. In 15 us runs of the same deck at tt (outside signoff) the
mean current over 3 to 7, 7 to 11 and 11 to 15 us is 263.7, 261.3 and 260.5 uA with the clamp and
261.9, 262.3 and 263.2 uA without it, so neither run is at its final current within the bench's
window. The `noise` bench at tt (`signoff sim`, schematic) shows the same start in its gain runs. It
gives 3.492 zF/rtHz with a channel gain of 24.35 mV/fF, against 3.478 zF/rtHz and 24.46 mV/fF without
the clamp. The other channel benches start the same way and were not rerun.

## Awake start with CMC off its steady state

With the power-down clamp in place, the first clean-clone run failed `gainvt`, `linearity` and
`noise` at slow_cold: the static fit of the 1.62 V, -40 C run at 30.7 fF missed a period mean by
1.0 mV, because the period means rose from 106.8 to 112.0 mV and fell to 99.7 mV over 7 us. In the
operating point of an awake run CMC has no DC path but the off clamp, so it starts away from the
value that the switched-capacitor CMFB holds (VBN_CA, with the outputs at VMID). The refresh
capacitors then pull the filtered VBN_CA line, which fell from 0.751 to 0.742 V over the run and
moved the amplifier's currents with it. The awake start now ties CMC to VBN_CA through a bench
switch that opens after 1 ns. The same run then gives period means of 101.35 to 101.13 mV, and
`gainvt` at slow_cold (`signoff sim`, schematic) gives 1.28% (20.52 to 20.78 mV/fF).

## Noise row met with the larger parts

With the 7.3 pF parts, the precharge buffer and the short LVT pair, the noise estimate of the clean-clone
run (schematic, before the last settling change) is 3.49 zF/rtHz at tt, 3.43 at slow_cold and 3.72 at
fast_hot, under the 4.0 limit but over the 3.0 budget of the plan. At fast_hot the terms are: input pair
thermal 2.23 and flicker 0.54 at 1 MHz, charge amplifier current sources 2.19, LPF OTA 1.24, converted common mode 1.04, LPF parts 0.86, window switches
in the parts 0.56, precharge residue 0.56, VMID and references 0.39, and CMFB refresh 0.00 zF/rtHz (their sum
in power, 3.77, is close to the bench's 3.72). The window time constant is 317 ns, which leaves 46% of the precharge error at the
releases. The estimate is `.noise` of the charge amplifier in each window folded at the releases, plus
kT/C terms from the netlist's capacitors, and not a periodic noise analysis.

## Coarse charge tolerance broke the LPF of the new channel

The settling, sine, start-up and supply benches kept the coarse tolerance (0.1 pC), which the first cut's
sine had tolerated. On the channel with the 7.3 pF parts and the 338 pF C2 it does not hold: the `settle`
step run at tt (`signoff sim`, schematic) went from a preset of -122 mV at 20.7 fF to +63.5 mV at 30.7 fF
in four carrier periods, where the default tolerance gives about +122 mV (`linearity` at 30.7 fF) through the
20 kHz pole. The overload and step figures of that run (3 to 19 us) are therefore not figures of the
circuit. Every bench now runs with the default tolerance, which roughly doubles the CPU time of those
four benches; their figures on this channel are not measured yet. That settling run had a stale logic
library with one phase line shifted (the note on the stale clock generator below), so it shows nothing
about the tolerance.

## Supply current over the limit with the precharge buffer

With the default charge tolerance the `supply` bench at tt (`signoff sim`, schematic) gives 302.9 uA
against the 280 uA row. The coarse run had given 255.3 uA, which the broken LPF of that setting made
meaningless. An awake probe of the blocks gave 181.5 uA in the charge amplifier, 39.1 uA in the LPF, 23.9 uA
in the precharge, 12.5 uA in bias and 6.9 uA in clkdrv, 264 uA in all. The rest is the current that
charges the 22 pF part sets from the supply in each window, through the precharge outputs and the
switch drivers (about 18 uA for 0.2 V on 22 pF a side, twice a period). The precharge outputs and the
charge amplifier's share must come down before the row is met again. It is not fixed yet.
This run, too, had the stale logic library, and with the library rebuilt the row is met (the note on the
stale clock generator below).

## Stale clock generator behind the supply and settling figures

The `supply` figure of 302.9 uA and the local settling, sine and start-up runs of the precharge channel
were made with a build/clkgen library that predated the PRE phase: it had nine phase outputs where the
channel's d_cosim instance drives ten. ngspice only printed "mismatched XSPICE/co-simulator output counts:
10/9" and simulated on with the phases shifted by one line. `signoff sim` does not rebuild the library,
and `make check` does, so the clean-clone runs A and B were not affected. With the library rebuilt the
`supply` bench at tt (schematic, `signoff sim`, xtrtol 3) gives 255.4 uA, under the 280 uA row. The
settling run that seemed to show the coarse charge tolerance breaking the LPF also had the shifted phases,
so it says nothing about that tolerance. Every channel run now fails on that warning, and a test holds it.

## Crossings of the ranges

### Precharge remainder grows at ss when the capacitors are not high

`benches/precharge_block.sp` (schematic, `review/crossings.toml`) ends the common-mode step to
1.25 V 22.4 mV above its target at slow_cold. At ss, 1.62 V and -40 C it ends 25.0 mV above with
typical passives and 27.7 mV above with low passives, over the 25 mV by which we call the range
reached. Two copies of the low-passives deck with res and cap split gave 22.7 mV (res low, cap high)
and 29.9 mV (res high, cap low), so the smaller parts of the low cap corner set it. At 1.62 V the
PMOS-input stage has no headroom at 1.25 V, and the NMOS-input stage alone stops the step.

Attempt 1: XNR at 1.5 um in place of 3 um, so XMN idles at twice the current. Copies of the same
deck gave 15.2 mV at tt (21.6 before), 55.3 mV at fast_hot (66.7) and 28.7 mV at ss with low
passives (27.7), with 137.3, 182.5 and 105.8 uA in PRE (135.6, 181.9 and 97.9). It does not help the
slow case, so `precharge` is unchanged. No row of the specification judges this figure, and the
levels still reach 0.59 and 1.28 V. The lower remainder at fast_hot may be worth a look for the gain
drift.

## Truncation error factor forced to 1 by the logic bridges

A channel run took about 1500 time points a microsecond, a quarter of them rejected, and neither
`trtol`, `itl4`, `abstol` nor `vntol` changed the count. ngspice sets TRTOL to 1 in any deck with an
XSPICE part (here the d_cosim bridges of `clkgen`) and prints "Reducing trtol to 1"; only the control
variable `xtrtol` overrides it. The same 3 us of the awake channel at tt, code 16 (schematic, loaded
machine) took 22434 Newton iterations at xtrtol 1 and 14624 at 3. Tried only on runs made with the stale
logic library of the note above, 7 took 9362 iterations against 20244, but the output walked away by
about 0.4 mV a period over 8 us, so that setting is not used. At 3 the
same benches at tt (`signoff sim`, two mismatch samples for the offset) gave:

| bench | xtrtol 1 | xtrtol 3 |
|---|---|---|
| `offset`, sample 1 | code 15, -0.3669 fF untrimmed, -0.1086 fF trimmed | code 15, -0.3678 fF, -0.1075 fF |
| `offset`, sample 2 | code 14, -0.5190 fF untrimmed, -0.0016 fF trimmed | code 14, -0.5155 fF, -0.0025 fF |
| `linearity`, static levels | -122.844, 0.319 mV at 20.7 and 25.7 fF | -122.858, 0.289 mV |
| CPU of `linearity` | 860 s | 553 s |

so every static channel run now sets `xtrtol=3`. The linearity and gain-drift figures of those runs were
not comparable, because their fits were wrong (next note). The settling and sine benches at tt compared
3 with 7 (`signoff sim`, schematic):

| bench | xtrtol 3 | xtrtol 7 |
|---|---|---|
| `settle` overload, step up, step down | 42.83, 43.40, 42.59 us | 42.73, 43.01, 43.41 us |
| `sine` gain | 24.272 mV/fF | 24.310 mV/fF |
| CPU of `sine` | 889 s | 646 s |

The settling figures move by under 1 us against 50 us and the gain by 0.16%, so the settling, sine and
start-up runs use 7. The xtrtol 3 settling run had the old pulse clock. The bench clock is also a sine through tanh now,
with the same 2 ns edges and no breakpoints, which took another 9% of the iterations at the same period
means within 0.06 mV.

## Static fits need the first two periods left out and the LPF's own ratio

With 6 us static runs fitted from 1 us, `linearity` at tt gave 0.72% FS (`signoff sim`, schematic). At
30.7 and 35.7 fF the fit took the largest ratio it allows (0.97 a period) and put the levels 6 mV low. A
24 us run at 35.7 fF shows why: the LPF starts about 2% above its final output, because the design gain
of the preset leaves out the window's settling loss, and relaxes with its own pole (0.88 a period), but
the first two periods also carry the wake of the charge amplifier and the precharge buffer. Fitted from
2 to 7 us with a free ratio the same run gives 242.59 mV, against 242.90 mV from 10 to 24 us, but the
clean-clone run of 3dd5182 showed that five periods with a scatter of about 50 uV still leave a free
ratio at its limit (230.4 mV at 35.7 fF, tt). The static fits now take the ratio of the 20 kHz pole,
0.882 a period, which the LPF block bench holds within 1% at every corner and crossing, and leave out
the first two periods. Refitted that way, the 7 us runs of that clean-clone run give 242.93 mV at 35.7 fF
and a nonlinearity of 0.160, 0.108 and 0.229% FS at tt, slow_cold and fast_hot, where the free ratio gave
1.21, 1.39 and 1.85% FS.

## Offset from the run at the corner's code

Each offset sample first runs at the corner's own trim code. The untrimmed offset at the mid code follows
from that run through the corner's LSB, and the sample's code from the untrimmed offset. Only where the
sample's code differs from the corner's does a second run check it. The trim steps are plates with only
the density spread left, so the step from one code to the next is the design's LSB within a few
thousandths of a femtofarad: two runs of sample 1 at tt (xtrtol 1) gave -0.3669 fF at code 16 and
-0.1086 fF at code 15, 0.258 fF apart against an LSB of 0.2565 fF. Sample 2 at tt gave -0.5142 fF referred
from code 14 against -0.5155 fF measured at code 16 (xtrtol 3).

The offset runs sit within a few millivolts of zero, where a different slow part shows. A 24 us run of
slow_cold sample 6 at code 2 (schematic, plain ngspice with the sign-off's `.spiceinit`) dips by 3 mV in
the first two periods and then rises at about 0.7 a period, which is INN's partial reset through the
16 kOhm gate at slow_cold (see the crossings note), and settles near -3.4 mV. Fitted over 2 to 8 us the free
ratio gives -4.49 mV and the LPF's ratio +0.57 mV, and over the first 6 us of the clean-clone run the free
ratio had given +30.4 mV. At tt (sample 8, code 14) the same windows give -1.13 and -1.94 mV against about
-1.75 mV. The offset runs are therefore 8 us, fitted from 2 us with a free ratio, which puts the
slow_cold sample 0.05 fF off. Runs outside `signoff` need its `.spiceinit` (`ngbehavior=hsa`), or the
mismatch draws differ.

## Start-up needs the whole 100 us

With 60 us runs the `startup` bench could not give a figure at any corner (`signoff sim`, schematic): the
output left zero only 15 to 35 us after the PD release and was still outside the 0.5% band at the end. The
runs now last the 100 us that the row allows, and each run's final value is its own settled tail over
the last 20 us, because the short awake reference had missed the slow INN reset at slow_cold by about
4 mV. The clean-clone run of 27e4caa gives 75.8, 79.8 and 66.2 us from the PD release and 57.7, 67.7 and
58.8 us from the supply ramp at tt, slow_cold and fast_hot. The excursion of CMC in a start with PD high
(0.62 V below ground at tt, 0.70 V at fast_hot) was mended later by a power-down clamp (see "CMC kicked
below ground in power-down").

## CPU of the whole run

The clean-clone `.ci/run` of 27e4caa ended in 58.6 minutes on the 8-core machine, with 408 CPU-minutes of
user and system time (`/usr/bin/time`), against the budget of 200 CPU-minutes. The ngspice CPU of each
bench, summed over its corners and samples as the benches print it, with every core busy:

| bench | runs | CPU-minutes |
|---|---|---|
| `startup` | 3 | 96.9 |
| `offset` | 30 | 96.7 |
| `settle` | 3 | 91.2 |
| `gainvt` | 3 | 46.0 |
| `linearity` | 3 | 28.5 |
| `sine` | 3 | 28.3 |
| `supply` | 1 | 2.1 |

The remaining 18 CPU-minutes are the noise, stability and phase benches, the fault run, the builds and the
tests. A channel microsecond costs about 15 to 18 s of CPU with eight runs side by side.
The figures need about 1900 simulated microseconds, of which the settling and start-up runs take two
thirds, so the budget cannot be met by run lengths alone. Under `taskset -c 0,1` the run was not timed;
at the CPU above it would take over two hours.


Two later clean-clone runs of `.ci/run` with an empty HOME, with the same run lengths:

| bench | runs | commit 5c6d599 under `taskset -c 0,1` | run F, commit 6d4092d, 8 cores |
|---|---|---|---|
| `startup` | 3 | 33.9 | 36.2 |
| `offset` | 30 | 33.1 | 30.6 |
| `settle` | 3 | 29.2 | 28.6 |
| `gainvt` | 3 | 16.2 | 16.3 |
| `linearity` | 3 | 10.6 | 9.7 |
| `sine` | 3 | 8.7 | 9.3 |
| `supply` | 1 | 0.8 | 0.7 |
| whole run | | 140.4 CPU-minutes, 70.9 minutes | 137.6 CPU-minutes, 20.6 minutes |

Figures are ngspice CPU-minutes as the benches print them, and user and system time of the whole run
(`/usr/bin/time`). A third clean-clone run, of 8e4277d under `taskset -c 0,1` with the pulse clock, gave
the figures of run F and took 67.6 minutes and 133.7 CPU-minutes (`startup` 36.5, `offset` 29.2, `settle`
27.6, `gainvt` 15.3, `linearity` 9.3, `sine` 9.0, `supply` 0.7). Both runs fit the budget of 200 CPU-minutes, and the two-core run ends within 110
minutes. The earlier runs above took three times the CPU on the same benches because the machine was
loaded then: a channel iteration cost about 2.3 ms, against 1.1 ms in a 2 us run of the supply deck at
tt before these runs (9397 iterations in 13.7 s of CPU). With eight such runs side by side each took 0.9
to 1.2 times the CPU of one alone. The budget therefore holds with about 30% to spare on this machine
when it is not loaded, and not on a loaded one. Commit 5c6d599 still had the tanh clock, whose runs took
about as long as those with the pulse clock of run F.

## Cascode bias lines held the wake-up back

A 30 us run of the channel at tt released from PD at 1 us (schematic, bias lines saved) showed the cause
of the 15 to 35 us before the output moves. The cascode gates NCASC and PCASC came from 1 uA cells, and
each drove two 10 pF filter capacitors through its resistors, so they slewed for 20 to 30 us. Until
PCASC was down, the PFET reference's cascode was off and PREF, with both VBP lines, fell to about 50 mV,
which turned every PMOS current source of both OTAs fully on.

Fix: each cascode cell runs at 3 uA as three fingers of the old device, so its gate voltage at the
operating point is unchanged (0.936 and 0.373 V at tt, against 0.936 and 0.373 V), and the four cascode
lines get 2.5 pF in place of 10 pF. The main bias lines keep their 80 kHz filters. The same run now has
every bias line within 10 mV of its final value by 8 us, and no VBP undershoot. The supply current at the
operating point rises by 5.3 uA. The `noise` bench at tt gives 3.481 zF/rtHz against 3.48 before.

| corner | release before | ramp before | release now | ramp now |
|---|---|---|---|---|
| tt | 75.8 us | 57.7 us | 63.4 us | 63.7 us |
| fast_hot | 66.2 us | 58.8 us | 57.2 us | 62.2 us |

The figures before are from the clean-clone run of 27e4caa, and those after from `signoff sim` of the
`startup` bench (schematic). A first try with 80 us runs at slow_cold settled from the PD release by
about 60 us, but the supply-ramp run was still moving by 1 mV in its last 10 us and gave no figure, so
the runs keep the 100 us that the row allows. After the supply ramp at slow_cold the bias lines are
settled by 11 us, but the output leaves zero only at about 25 us, while VBP creeps to its level through
its filter. The ramp case at slow_cold is not yet explained.

## Offset runs at truncation factor 7

To save CPU the offset bench was run at tt with two mismatch samples at `xtrtol` 7 and at 3 (`signoff
sim`, schematic). The runs at the corner's code agreed (0.2524 and 0.2531 fF for sample 1), but the
second run of sample 1, at code 15, gave -0.0940 fF at 7 against 0.0152 fF at 3, where the LSB of
0.2565 fF predicts -0.0034 fF. The offset runs keep 3.

## Drawn core with wide source fingers held back

A later cut of the drawn core, made on a branch, drew the current sources with fingers of 12.5 to
25.6 um, added the power-down clamp of CMC and resized the bridge shunt for the extracted wiring. With it
the `stability` bench at tt failed on the schematic as well as on the extraction: the charge amplifier
loop deck found no unity-gain crossing ("measure f_dm out of interval"), and the `noise` bench on the
extraction gave a window time constant of 66 ns against 280 ns. The same bench passes on the core of
main (87.6 and 90.1 deg for the LPF, `signoff sim`, tt). The cause was not found, so that core was not
merged and the channel benches keep the schematic core. The branch did not survive the working copy
that held it, so its sources are not in the repository and the cut must be redrawn.

## Charge amplifier redrawn around its input node

The first drawn core was one 750 um row of devices under a routing channel with one met3 track per
net. Extracted, INP carried 43.3 fF of wiring, each output about 150 fF, and PLATE1 coupled 0.89 fF
straight onto INP, past the bridge's attenuation. `layout/ca_core.py` now draws the core outwards from
its input node:

- The pair sits on the axis as D B A | A B D, drawn upside down so that its gates face the INP track,
  and its two INP gates share one landing on the axis.
- The input reset gates sit 1 um from the pair's ring. Beyond them come the tail and bottom sources
  with the NMOS cascodes, the output resets and the CMFB output switches, and the top sources with the
  PMOS cascodes. The refresh switches, the decaps and the trim gates sit at the ends.
- Cf+, the coupling plate and Cf- sit just above the pair, with Cf- the mirror image of Cf+. VMID
  shunt columns separate them from the CRB and trim columns. Each half is drawn once and mirrored.
- INP is one met3 track about 15 um long on the lowest level above the row, with the level above it
  left empty. VMID runs between INP and the outputs, and CMC between the outputs and INN.
- Every net's track is placed by hand. The script stops where two tracks overlap, a drop meets a riser
  on one track, or a pin or port is left unrouted.

Extracted (`make wiring`, commit 4e17b65), against the first drawn core (commit 6b132bf):

| net | first core | redrawn core | budget |
|---|---|---|---|
| INP, wiring to every net | 43.3 fF | 8.4 fF | 10 fF |
| INN | 54.2 fF | 42.2 fF | |
| OUTP | 148.3 fF | 49.8 fF | 60 fF |
| OUTN | 152.4 fF | 49.4 fF | 60 fF |
| INP to OUTN | 0.73 fF | 0.13 fF | |
| bridge | 162.9 fF | 104.0 fF | |
| CRB | 251.4 fF | 141.5 fF | |
| PLATE1 to INP | 0.888 fF | none | 0.02 fF |
| PLATE0, PLATE2 to PLATE4 and CRB to INP | up to 0.18 fF | none | 0.02 fF |
| bounding box | 97,758 um2 | 77,038 um2 | |

"None" means that the extraction holds no C line between the two nets. The extraction holds 231 MOS
fingers and 287 MIM plates. The 8 fingers more than before are the well switches of XS1 and XS5.

Failures met while drawing it:

- The VSS label landed on a short track that joined only Ch's bottom plate, so the substrate came out
  as an unlabelled net in LVS. The main VSS track is now routed first, and the track from Ch reaches
  the right NMOS island.
- The first extraction gave INP 17.7 fF. Magic counts a p-well hole over deep n-well as 0.12 fF/um2 to
  the deep n-well's net, so the 27 um2 hole of the INP reset alone added about 3 fF. The input resets
  now use a 2.9 um2 hole that holds only the NMOS and a p tap tied to its drain in li.
- With the INN and OUTP tracks side by side, INN to OUTP was 14.7 fF and OUTN to INP 1.7 fF, and
  `ca_gain` at tt gave 44.97 mV/fF. With CMC and VMID between them as quiet lines they are 0.85 and
  0.57 fF, and the gain is 48.24 mV/fF.
- The bridge track crossed the axis under the input caps and shorted to INP and both outputs in LVS.
  The right shunt columns now join the bridge through a met4 bar over the top of the caps row.
- INP to OUTN was still 0.49 fF, which adds to Cf+ (19.47 fF), and `ca_gain` gave 48.45 mV/fF
  extracted against 49.71 mV/fF on the schematic at tt. The wiring came through the bottom plate of
  Cf+ and its drop, which sat on the inner side of Cf+, so the OUTN track ran under both INP drops
  within Magic's 8 um side halo. Test cells extracted alone placed 0.089 fF in the met4 pad over the
  via3 inside the capm, which cannot be drawn away. Every INP shape except that stub now keeps more
  than 8 um from every OUTN shape. The coupling plate sits between the axis and Cf+ and reaches INP
  through the line of Cf+, the OUTN drop sits on the outer side of Cf+, and the bottom plates of Cf
  reach below the capm only around their vias. INP to OUTN is 0.13 fF, and `ca_gain` gives 49.31,
  41.78 and 58.48 mV/fF extracted against 49.71, 42.04 and 59.10 mV/fF on the schematic (tt,
  slow_cold, fast_hot). INN to OUTP is 0.47 fF, because the OUTP drops of Cf- and of the sense cap
  cross the INN track, and it matters less because Ch holds INN.
- A via2 that overlapped a via3 on the VMID track was lost in Magic's extraction, which left the
  source of the INP reset's PMOS open. The script refuses a drop and a riser closer than 0.45 um on one
  track.
- DRC found capm.11 and capm.2b_a where the bridge track ended 0.66 um from the coupling plate, and
  nwell.5a where the tight holes left 0.9 um of n-well inside the deep n-well. Two holes with no PMOS
  between them merged into one p-well. Each spacing was opened to its rule.

The p-well holes over deep n-well are junctions that no simulation sees. Their bias was checked by
reading the nets:

| cell | p-well | deep n-well | reversed |
|---|---|---|---|
| XRINP | INP | VMID | while INP <= VMID |
| XRINN | INN | VMID | while INN <= VMID, and Ch holds INN there |
| XRBR | bridge | VMID | always, because the bridge is reset while CRB is high and swings only below VMID |
| XROUTP, XROUTN, XS1, XS5 | the cell's PWELL | the cell's NWELL | always (both follow the output while on, and sit on the gate lines while off) |
| XS2 to XS4, XS6 to XS8 | TOPP, TOPN, BOTP, BOTN | VDD | always |

The refresh switches sit over a deep n-well on VDD, because over VMID the hole of XS2 would conduct
whenever OUTP rose more than about 0.4 V above VMID in overload.

## Charge-amplifier benches on the drawn core

Once `ca_core` has its layout key, signoff simulates a flat extraction in which `ca_ota`, `ca_network`,
`ca_cmfb` and the other inner cells do not exist, and `benches/stability_ca.sp` failed in ngspice on it.
The charge-amplifier benches now instantiate `ca_core` itself, with its switch, trim and bias pins set
for the phase they study.

- The Tian probes of the stability deck must sit between the OTA's outputs and everything they drive.
  `benches/stability.py` flattens the corner's `ca_core` (`sanquil/netlist.py`) and moves the output
  cascodes' terminals on OUTP and OUTN onto two new ports, where a cascode is a MOS with its gate on
  VBPC or VBNC. The probes go between those ports and the outputs, so the loop is broken at one point.
- The window runs of `benches/noise.py` instantiate `ca_core` with RST and CM off and the trim at the
  corner's code. Noise terms are sorted by what a device connects to: a gate on INP or INN is the pair,
  a gate on VBN with its channel off the rail is the tail, a gate on CM, CMB or PD is the CMFB, and every
  other device of the core is a CA source.
- The CMFB refresh term used a source in series between the sense caps and the OTA's CMC node, which a
  flat core does not have. Each sense cap now gets the current that a unit series step drives (jwCs at
  10 kHz), with Cs from the MIM devices between the outputs and CMC. This reads 0.34% less transfer per
  window than the series source, and the term still cancels between W1 and W2.
- ngspice does not report an inner node that is reached by name and does not exist. It creates a
  floating one. The stability and CA noise benches therefore fail if the flat core has no net `cmc`.

On the schematic at tt the margins are unchanged to the last digit (90.202 and 71.105 deg) and the
noise estimate moves from 3.4809 to 3.4822 zF/rtHz, because the window runs now take the corner's trim
code where the old deck took 16 (`signoff sim`, tt).

## Trim steps of the drawn core

`benches/ca_trim.sp` measures Cr, the transfer capacitance from CRB to INP, at all 32 codes from one
AC run of `ca_core`, with INP, INN and the outputs on VMID sources and the OTA off. On the schematic the
steps are within 0.008 LSB of their mean at all three corners. On the first drawn core none of the
three corners was monotonic: bit 1 weighed 1.41 fF instead of 0.54 fF through PLATE1's coupling onto
INP, and the step into code 16 was -0.86 fF at tt (worst step 3.9 LSB). On the redrawn core the steps
are monotonic, with the worst within 0.06, 0.10 and 0.07 LSB of the mean at tt, slow_cold and fast_hot
(`signoff run signoff/ca_core.toml`, commit 003d180).

The redrawn core's bridge carries 70 fF of wiring to VMID, VSS and other quiet nets and 26 fF to CRB,
against the 8 fF estimate of the sizing. With the 180 shunt plates of the schematic, Cr at code 31 was
25.53 fF at fast_hot, short of the 25.7 fF that the trim must reach, and Cr at code 0 was 24.85 fF at
slow_cold. `sizing/ca_core.py` now keeps the plates of its search and picks the shunt count again with
the extraction's wiring, in columns of nine plates: 162. Extracted, Cr at code 0 is 25.50 fF at
slow_cold and Cr at code 31 is 26.13 fF at fast_hot, so the trim reaches Cs at both cap corners with
0.20 and 0.43 fF to spare. The schematic's Cr rises by the same 2.2%.

## Overload held for 20 us

The overload run of the `settle` bench released 50 fF after 2 us, from an awake start with the LPF
preset to the linear output for 50 fF. The states that a held overload moves (the clipped amplifier, the
CMFB charge, INN's partial reset, VMID and the switched wells) never got there. The run now holds 50 fF
for 20 us from the same start before it releases to 15.7 fF, and the figure is taken from that release.
At fast_hot on the schematic (`signoff sim`, the core before the redraw) the release settled in
43.77 us, against 44.09 us with the 2 us pulse in run F.

## Reference pair's current left out of the supply figure

The supply figure was the current of the supply source alone. VMID came from a divider of 10 kOhm
between VREFH and VREFL, which took 50 uA from VREFH that no figure counted. `benches/channel.inc`
now feeds each pin (VDD, IBIAS, VREFH, VREFL) through its own zero-volt source behind the board's
decoupling, and `supply` prints each pin's mean current. `supply.idd_ua` adds VDD, IBIAS and what a
reference sources. A reference that sinks on average returns current that the other pins supplied,
so it adds nothing.

A first fix made VMID a follower from VDD that sank 4.5 uA. In the channel its output moved by 10 to
20 mV with the common-mode charge of each reset and settled only over several periods. VMID then became
a passive divider again, of 200 kOhm in all from four poly resistors, with 158 pF of MIM to hold the
common-mode charge of a reset, taking 2.5 uA from the references, on the view that its shift cancels
differentially. That view failed over a long hold (the note on the common mode after a long hold). The
`vmid` block bench at tt (schematic) gives 2.505 uA from VREFH, a 1.0 mV dip for a 158 fC common-mode
dump and 18.1 us to recover.

The `supply` bench at tt on the extracted core (`signoff sim`, commit 0031721) prints VDD 242.54 uA,
IBIAS 9.93 uA, VREFH 4.07 uA and VREFL -2.80 uA (it sinks), so `idd_ua` is 256.54 uA against the limit
of 280 uA.

## Core current lower on the extraction

The extracted charge amplifier draws about 16% less than its schematic (the `ca_block` bench at tt:
144 against 172 uA). The layout draws the L = 1 um current sources as nf / 2 fingers of twice the
schematic's finger width, to keep the row short (`fold` in `layout/ca_core.py`), and the kit's model
bins by finger width. LVS compares total widths, so it passes. The current moved the amplifier's
common-mode balance off VBN_CA, and the schematic now has the drawn finger counts (the note on the common
mode after a long hold).

## Planted faults after the drawn core

The supply fault doubled the widths of the core's top current sources. With the core extracted, a
patch on `ip/ca_core.spice` no longer reaches the channel's netlist, and LVS of the drawn core catches
it. That patch now belongs to `signoff/ca_core.toml` and fails LVS. The supply row's fault is a new
patch that widens the LPF OTA's top sources from 20 to 200 um (`tests/faults/lpf_sources_tenfold.patch`).
With it the `supply` bench at tt gave 365.7 uA (`signoff sim`, extraction of commit 4c5cb54), and the row
fails.

## Junctions forward-biased by the well ties

Every LPF switch cell tied both wells to A, so an off switch forward-biased one of its junctions by
the voltage across it, up to the whole differential output on the output chopper. The CMFB output
switches of the core had the same fault. `benches/junctions.py` finds every MOS drain and source
junction of the channel's netlist, with the well or body each one sits in, and prints the largest
forward bias and where, over one run at fast_hot: full scale from the awake start, 50 fF held for
22 us, and the release to 15.7 fF. The first microsecond, while the nodes meet the preset, is printed
apart and left out of the figure. The row `junction_forward` holds it to 200 mV.

The fixes, in order:

- LPF, demodulator, output-reset and CMFB output switches got switched wells: while on, both wells
  follow A; while off, the p-well sits on VSS and the n-well on VDD. A sits on the stiffer side.
- The off devices of the switched wells first sat inside the wells they pull, so their own junction
  conducted on each gate edge. In the core that gave 630.6 mV at fast_hot, at the n-well of XS5's well
  switch against RSTB (`signoff sim`, extraction of commit 0031721). They now sit outside, with their
  bodies on the rails, in the core's NMOS and PMOS rows (commit a2bf3cd), and the core's worst is
  192.5 mV in the release.
- The n-well's on device of the LPF and demodulator switches is of standard threshold, because an LVT
  one leaked 0.34 uA from VDD into A at fast_hot while off.
- The LPF CMFB switches are 4 um wide, because at 1 um their share capacitors stayed 0.24 V from the new
  side after the wells had moved.
- The choppers at the LPF OTA's gates keep their wells on A: B sits within millivolts of A while they
  are off, and the off devices of switched wells leaked tens of picoamperes into the summing nodes.

The LPF's transfer switches stayed above the limit. At the start of XF a part's plate steps by the
output against the input, and fast wells left the plate side forward-biased by up to 0.26 V. The
attempts, each a `junctions` run at fast_hot on the extracted core (`signoff sim`):

| attempt | transfer switch wells | LPF worst | channel worst |
|---|---|---|---|
| 1 | slow wells: p-well on device L = 4, n-well on device L = 1 | 224.1 mV, p-well over the plate | 224.1 mV |
| 2 | n-well on device L = 2 | 223.4 mV, p-well over the plate | 223.4 mV |
| 2 | n-well on device L = 3 | 264.3 mV, plate over the n-well | 264.3 mV |
| 3 | p-well on device L = 1 | 277.6 mV, p-well over the summing node | 277.6 mV |
| 4 | NMOS body on VSS, n-well on device L = 1 | 187.1 mV | 204.4 mV, in the core |

The p-well of the NMOS rose above the plate however slowly its on device pulled it, so the NMOS now
has its body on VSS. At slow_cold the same change gives 166.9 mV in the LPF against 253.5 and 276.5 mV
in attempts 2 and 3, and the `sine` bench at slow_cold gives 19.29 mV/fF against 19.12 mV/fF before.

With the LPF below the limit, the worst was the core's CMFB output switch XS5: 204.4 mV from its p-well
onto OUTN in the release. A run that wrote the p-well, the n-well, OUTN and RST showed the cause. The
p-well sits in a deep n-well on the switch's n-well net, 7.5 fF apart in the extraction. When CM falls,
the n-well rises from the output to VDD within 0.6 ns, and it lifted the p-well from 0.63 to 0.90 V
before XNOFF held it, while OUTN sat at 0.69 V. In `ca_switched_tg`, XPOFF is now 1 um long, so the
n-well rises more slowly, and XNOFF 1 um wide. The same change reaches the output resets. Magic DRC and
netgen LVS pass, and the wiring figures hardly move (INP 8.4 fF, OUTP 50.1 fF, OUTN 49.6 fF; the core is
846.0 by 92.9 um, 78,629 um2, because the long devices widen the rows; `make wiring`, commit 4fffcbb).

| run | LPF | core | clock drivers | channel worst |
|---|---|---|---|---|
| fast_hot | 181.9 mV | 86.3 mV | 167.1 mV | 181.9 mV, plate of XX3T over its n-well in the overload |
| slow_cold | 168.7 mV | 177.0 mV | 320.0 mV | 320.0 mV, RSTB below VSS at the driver's NMOS drain |

(`signoff sim`, `junctions`, extraction of commit 4fffcbb.) The row is judged at fast_hot, where a
forward-biased junction conducts most. At slow_cold RSTB sits 0.32 V below VSS at some instant of every
case, the full scale included. A junction at -40 C passes a small fraction of its current at 105 C,
and the cause in the driver was not looked for.


## Common mode far from VMID after a long hold

Held for 100 us and read over its last 5 us, the static linearity at fast_hot on the extracted core was
1.30% FS (`linearity_held`, `signoff sim`, commit 60cf341). After 100 us VMID sat at 0.79 V and the charge
amplifier's output common mode at 0.64 V, so CA_OUTP reached 0.22 V at 15.7 fF, where its NMOS cascode and
sources leave saturation. The 7 us static benches read the levels before VMID and the common mode had
moved. Three faults added up.

**Drawn sources off the bias ratio.** The drawn core folds the tail and top current sources into fingers
of 9.6 and 9.7 um, twice the schematic's, while the bias references use 5 um fingers, and the kit's model
bins by finger width. A DC sweep of CMC with the outputs held at 0.9 V (bias block and core, three corners)
put the balance of the extracted core 55 mV below VBN_CA, 23 to 28 uA of common-mode current at CMC = VBN_CA,
against 2 to 7 mV on the schematic. The schematic now has the drawn finger counts (14 and 19), the PMOS
reference diode in `bias` is four 9.735 um units in series, a ratio of 38 that carries the tail's 4% above
its 5 um references, and the balance is within 5 mV on both views at all three corners. The restored currents
took the supply to 284.5 uA at tt (`supply`, `signoff sim`), so the amplifier's reference copy XCAS was cut
from 7 to 6.8 um, which brought the core from 179.6 back to 170.8 uA. The reference was changed again for
the gain drift (below), and the core now draws 169.8 uA at tt.

**CMFB switch pairs half on at each edge.** Each CMFB switch pair is two transmission gates on one phase and
its inverse. RSTB followed RST through one more driver, and S3B followed S3 the same way, so at every edge
both gates of a pair conducted for a moment and tied CMC to its VBN line while the outputs were away from
VMID. With VMID held at 0.9 V by an ideal source, a channel run at fast_hot (extracted core, 10 us) still
settled the amplifier's common mode at 0.80 V and the LPF's at 1.04 V. The same run with an ideal
complement of RST on CMB kept the amplifier's at 0.902 V, and with the LPF's pair also ideal the LPF's came
to 0.907 V. `clkdrv` now drives CM, CMB, LCM and LCMB from `clkdrv_complement`, whose two outputs cross
within 0.19 ns at slow_cold (`phases`, `pair_skew_ns`).

**VMID from 50 kOhm.** With the common mode right, the LPF's summing nodes still find their common mode
over tens of microseconds after a start, and the parts draw several microamperes from VMID meanwhile
(6 to 8 uA in the first 10 us of a fast_hot run with VMID ideal). VMID now comes from a push-pull follower.

| attempt | VMID | what it showed |
|---|---|---|
| 1 | the 200 kOhm divider, with the bias and CMFB fixes | at fast_hot the CA's common mode fell to 0.69 V and VMID to 0.76 V within 25 us (channel run, before the CMFB pair fix) |
| 2 | error amplifier of 150 nA into 14 pF and an NMOS follower | `startup` at tt gave no value: X slews at 10 mV/us, so VMID stays low for tens of microseconds after PD or a supply ramp |
| 3 | NMOS follower on a replica diode | after PD release at tt VMID started at 1.74 V, where it floats in power-down, and the follower cannot sink: 1.25 V after 40 us |
| 4 | push-pull follower on two replica diodes, all three nodes parked on REF in power-down | with XCAS at 6.8 um (below), `startup` at tt 73.2 us (67.4 us from PD), `linearity_held` at fast_hot 0.1889% FS |

The replica diodes carry 0.17 uA between X_N and X_P with REF between them, and the followers are ten of
each at L = 1 um. At L = 0.5 um the drain-induced shift between diodes and followers left VMID 21 mV low
at fast_hot. The `vmid_block` bench gives VMID within 6 mV of the references' midpoint, 2.2 to 2.7 uA from
VDD, 1.2 uA from VREFH, and a droop of 60 to 88 mV under a steady 8 uA draw (tt, slow_cold, fast_hot).

**Gain drift at fast_hot.** With the three fixes and XCAS at 6.8 um, `gainvt` at fast_hot gave 2.20%
(28.49 to 29.12 mV/fF) against 1.43% (28.45 to 28.86 mV/fF) for commit 6c8a76f, both on the extracted core
(`signoff sim`). The hot gains hardly moved and the cold ones rose by 0.7 to 0.9%: the low common mode of
6c8a76f had held the cold gain down. A steeper reference brings the row back. The resistor across the
amplifier's reference diode is now 118 um long rather than 179, and XCAS 9.3 um wide, so the resistor
takes 5.9 of XCAS's 8.1 uA at tt and the diode current falls from 2.2 uA at tt to 1.3 uA at fast process
and -40 C. DC runs of the bias block and the core (fast process, 1.62 V) put the core at 102.8 uA at -40 C
and 168.8 uA at 105 C, against 124.8 and 169.1 uA before.

| XCAS, resistor | gain_drift tt | slow_cold | fast_hot | supply at tt |
|---|---|---|---|---|
| 6.8 um, 179 um | not run | 1.52% | 2.20% | 275.3 uA |
| 8.2 um, 140 um | not run | not run | 1.91% | not run |
| 9.3 um, 118 um | 1.38% | 1.64% | 1.32% | 275.7 uA |

(`gainvt` and `supply`, `signoff sim`, extracted core.) The last line is the design.

The awake start of the channel benches now also ties the LPF's CMC to VBN_LP until 1 ns. In the operating
point that node had no DC path, and the LPF's outputs started 0.35 V above VMID.

The held runs with all three fixes and XCAS at 6.8 um, before the reference change for the gain drift,
extracted core, each level read over 95 to 100 us:

| corner | code | INL % FS | VMID V | CA output CM V | CA outputs V | ngspice CPU |
|---|---|---|---|---|---|---|
| tt | 13 | 0.1468 | 0.895 to 0.896 | 0.889 to 0.891 | 0.608 to 1.187 | 151 min |
| slow_cold | 1 | 0.1976 | 0.890 to 0.891 | 0.885 to 0.886 | 0.633 to 1.139 | 129 min |
| fast_hot | 29 | 0.1889 | 0.897 to 0.903 | 0.887 to 0.896 | 0.576 to 1.254 | 126 min |

The row is judged at fast_hot only. Each run was made once with `signoff sim`, and the tt and slow_cold
output ranges were read from the runs' data, because the bench printed only the lowest output then.

The held runs of the design as shipped (XCAS 9.3 um, resistor 118 um; `signoff sim`, commit eebe31c,
extracted core), read the same way:

| corner | code | INL % FS | VMID V | CA output CM V | CA outputs V | ngspice CPU |
|---|---|---|---|---|---|---|
| tt | 13 | 0.1442 | 0.894 to 0.897 | 0.888 to 0.891 | 0.606 to 1.186 | 401 min |
| slow_cold | 1 | 0.2057 | 0.890 | 0.885 to 0.886 | 0.633 to 1.139 | 371 min |
| fast_hot | 29 | 0.2155 | 0.899 to 0.906 | 0.889 to 0.900 | 0.584 to 1.256 | 351 min |

The CPU of each corner is that of its five runs, made side by side with other ngspice runs, up to
seventeen at once on 8 cores.

With XCAS at 6.8 um the supply at tt was 275.3 uA (VDD 263.3, IBIAS 9.9, VREFH 2.1) and the noise estimate
at fast_hot 3.53 zF/rtHz, 0.41 zF/rtHz of it from VMID and the references (`supply`, `noise`, `signoff sim`,
extracted core). With the reference as shipped the clean-clone `.ci/run` of commit 55dfd94 printed 3.532,
3.486 and 3.531 zF/rtHz at tt, slow_cold and fast_hot.

In the clean-clone `.ci/run` of commit 55dfd94 (8 cores, extracted core) the `startup` bench gave no value
at slow_cold and fast_hot: it passed its 60-minute time-out, because its 100 us runs waited for ngspice
slots behind the other benches, and the time-out is now 180 minutes. At tt it gave 99.84 us, from the supply
ramp (release 67.49 us). The period-averaged output of that run moves by up to 0.9 mV between 80 and 100 us,
and the bench's first-order fit of the last 20 us puts the final value 1.6 mV below the tail's mean, so the
output counts as outside the 0.5% band until nearly the end. The run with XCAS at 6.8 um gave 73.2 us. The
same design in `signoff sim` (commit eebe31c, extracted core) gave 85.81 us at slow_cold (ramp; release
80.78 us) and 69.13 us at fast_hot (release; ramp 68.03 us). The slow tail at tt was not followed.

## CI past its two hours

The clean-clone `.ci/run` of commit 55dfd94 ran the whole channel sign-off and had not ended after two
hours on 8 cores, and CI stops at two hours. That run printed ngspice CPU-minutes of 248.4 for `offset`,
241.1 for `settle`, 121.5 for `gainvt`, 92.8 for `startup` at tt alone, 72.6 for `linearity`, 71.2 for
`sine`, 20.3 for `junctions` and 4.8 for `supply`, and `linearity_held` had spent over 190 without
finishing, so the whole sign-off needs about 20 CPU-hours. A 7 us `supply` run at tt took 233 s of CPU on
the extracted core and 128 s with the schematic core, alone on this machine (`signoff sim`). A 0.5 us copy
on the extraction took 4.4 ms a Newton iteration; its core transistors are split into their 231 fingers. In 3 us
copies of that deck, truncation factor 7 took two thirds of the iterations of factor 3 and moved the
output by up to 0.06 mV, while factor 15, `reltol` 2e-3, `chgtol` 1e-13 and device bypass moved the
amplifier's output common mode by 16, 41, 3 and 1.5 mV. `make check`, which CI runs, now holds the drawn core's sign-off, which also
compares the lock, and the channel benches with short runs, each against its rows; `make signoff` runs
every row. `signoff run --only faults` was tried for the channel's planted fault and started the whole
clean sign-off first, and `--only lock` judges nothing in a clone without the shared lock and fails, so
neither is in `make check`.
The clean-clone `.ci/run` of commit db50204 with an empty HOME, pinned to two cores that other
simulations shared, passed in 1 h 57 min with 123 CPU-minutes.

## Channel benches timed out in a whole sign-off on shared cores

The first whole `signoff run signoff/sanquil.toml` of the shipped design (`make signoff` on commit e96e175,
8 cores, extracted core) gave no value for `settle` at slow_cold and fast_hot and for `sine` at fast_hot:
each passed its 60-minute time-out. For the second half of that hour a clean-clone `.ci/run` shared the
cores, up to sixteen ngspice runs on eight, and a bench's time-out counts wall time from its start, its waits
for ngspice slots behind the other benches included. In the same run `settle` at tt, which ended ten minutes
after the `.ci/run` started, took 5013 s of ngspice CPU for its three runs side by side, about half an hour
of one core a run. Every channel bench's time-out is now
180 minutes, as `startup` and `linearity_held` already had. The time-out only guards against a hung run; it
judges no figure.
