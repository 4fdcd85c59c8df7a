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
