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
took about 1100 time points per microsecond, most of them capped by the 5 ns print step and by the charge
tolerance on femtocoulomb charges.
