# Sanquil

Sanquil is a chopper-stabilised capacitive readout channel on SKY130 for a MEMS displacement sensor. It
turns a femtofarad change of the sensing capacitor Cs (25.7 fF at rest) into a differential baseband
voltage of about 25 mV/fF, from 1.62 to 1.98 V and -40 to 105 C.

The channel has no leak resistor. Once per 1 us carrier period, in the last half-slot before the rising
carrier edge, both amplifier inputs, both feedback capacitors and the sensor node are reset to mid-rail.
The charge injection and kT/C noise of that reset are held for the whole period, and the demodulator turns
them into a zero-mean tone at 1 MHz.

```
VREFH VREFL          PLATE ──┤Cs├── SENSE ──┬─ Cp 10 fF               TRIM[4:0]
  │     │              ▲                    │                            │
  └──► carrier ────────┘      CRB ──┤Cr + trim├┘                          │
         ▲                                  INP ─┐          ┌─ demod ─┐   │
         │                VMID ── reset ── INN ──┴─ ca_core ═╡ 4 TG    ╞═ lpf ═ OUTP OUTN
CLK8 ──► clkdrv ◄── clkgen.sv                                └─────────┘
PD ────►   ▲        (carrier, reset, windows, releases)    bias ◄── IBIAS 10 uA
VREFH VREFL ──► vmid ──► VMID 0.9 V for resets, CMFB references and output common mode
```

## Blocks

| block | file | contents |
|---|---|---|
| `ca_core` | `ip/ca_core.spice` | fully differential folded-cascode OTA with an LVT input pair and switched-capacitor CMFB, Cf+ and Cf- of 19.5 fF, the INN hold capacitor Ch of 4.9 pF, Cr with its 5-bit trim bridge, reset gates |
| `carrier` | `ip/carrier.spice` | switches PLATE and CRB between VREFH and VREFL in antiphase |
| `demod` | `ip/demod.spice` | four cross-coupled transmission gates whose wells follow the signal only while on |
| `lpf` | `ip/lpf.spice` | first-order SC low-pass at 20 kHz: three released input parts flipped across C2, chopped folded-cascode OTA with SC CMFB |
| `bias` | `ip/bias.spice` | wide-swing cascode mirror from IBIAS, one filtered bias set per OTA, power-down |
| `clkdrv` | `ip/clkdrv.spice` | CLK8 and PD pad buffers, break-before-make drivers for every switch phase |
| `vmid` | `ip/vmid.spice` | VMID from matched poly resistors and a MIM decoupling capacitor |
| `sanquil` | `ip/sanquil.spice` | the channel; the logic runs in ngspice's d_cosim |
| `clkgen` | `rtl/clkgen.sv` | phase generator from both edges of CLK8, reset by PD |

The sizes come from gm/ID, switch and delay tables that ngspice makes from the kit (`make tables`,
`sizing/tables.py`) and from one sizing script per block in `sizing/`.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VREFH, VREFL | input | carrier reference pair, 1.15 V and 0.65 V |
| IBIAS | input | 10 uA bias current into the pin |
| CLK8 | input | 8 MHz clock |
| PD | input | power-down, active high |
| TRIM4..TRIM0 | input | static Cr trim code, LSB 0.258 fF |
| PLATE | output | carrier drive of the sensor plate |
| SENSE | input | sensor node |
| OUTP, OUTN | output | filtered differential output, common mode 0.9 V |

## Timing

One carrier period is 16 half-slots of 62.5 ns from both edges of CLK8.

| phase | half-slots | use |
|---|---|---|
| CAR | h0 to h7 | PLATE at VREFH, CRB at VREFL (swapped in h8 to h15) |
| W1 | h1 to h6 | demodulator straight |
| W2 | h9 to h14 | demodulator crossed |
| S1, S2, S3 | end at h4, h5, h6 and at h12, h13, h14 | LPF input parts released |
| XF | h7, h8, h15, h0 | parts flipped across C2, CA CMFB refresh |
| RST | h15 | reset to VMID |
| CH | h1 to h8 | LPF OTA chopper state |

`clkdrv` delays every turn-on, so a phase that turns on at the same CLK8 edge as another turns off follows
it by at least 5 ns.

## Results

RESULTS_TABLE

## Using it

The project needs ngspice 45 with Verilator for d_cosim, the SKY130 kit under `$PDK_ROOT`, Python 3 with
numpy, scipy and matplotlib, and `signoff`, the sign-off command installed on the machine. Only a run whose
last line is SIGNOFF PASS is signed off.

| command | what it does |
|---|---|
| `make run` | builds the logic, runs the whole channel at typical with the 10 kHz sine, prints the gain and writes `build/run/sine_tt.png` |
| `make check` | everything CI runs: the logic build, the measurement tests and `signoff run signoff/sanquil.toml` |
| `make tables` | remakes the gm/ID, switch and delay tables |
| `make review` | the design-review runs that are not sign-off rows; results go to `doc/design_review.rst` |

`.ci/run` installs the packages and calls `make check`. What is not met yet is listed in `signoff/pending`,
which CI prints.
