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
         │                VMID ── reset ── INN ──┴─ ca_core ═╡ 4 TG    ╞═╤═ lpf ═ OUTP OUTN
CLK8 ──► clkdrv ◄── clkgen.sv                         ║      └─────────┘ │
PD ────►   ▲                                          ╚══ precharge ═════╛
     (carrier, reset, precharge, windows, releases)    bias ◄── IBIAS 10 uA
VREFH VREFL ──► vmid ──► VMID 0.9 V for resets, CMFB references and output common mode
```

## Blocks

| block | file | contents |
|---|---|---|
| `ca_core` | `ip/ca_core.spice` | fully differential folded-cascode OTA with an LVT input pair and switched-capacitor CMFB, Cf+ and Cf- of 19.5 fF, the INN hold capacitor Ch of 4.9 pF, Cr with its 5-bit trim bridge, reset gates, a power-down clamp of the CMFB line |
| `carrier` | `ip/carrier.spice` | switches PLATE and CRB between VREFH and VREFL in antiphase |
| `demod` | `ip/demod.spice` | four cross-coupled transmission gates whose wells follow the signal only while on |
| `precharge` | `ip/precharge.spice` | buffer with class-AB common-source outputs in a loop, which charges the LPF input parts to the demodulated charge-amplifier output during PRE; it takes the LPF's bias lines through its own filters |
| `lpf` | `ip/lpf.spice` | first-order SC low-pass at 20 kHz: three released input parts of 7.3 pF a side, bottom-plate sampled and flipped across C2 of 338 pF, chopped folded-cascode OTA with SC CMFB |
| `bias` | `ip/bias.spice` | wide-swing cascode mirror from IBIAS, one filtered bias set per OTA (the charge amplifier's from a reference whose current rises with temperature), power-down |
| `clkdrv` | `ip/clkdrv.spice` | CLK8 and PD pad buffers, break-before-make drivers for every switch phase, complementary pairs that cross together for the CMFB switches |
| `vmid` | `ip/vmid.spice` | VMID from a push-pull follower whose gates sit one replica diode above and below the midpoint of matched poly resistors, with a MIM decoupling capacitor |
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
| PRE | h1, h9 | precharge buffer drives the LPF input parts |
| W1 | h2 to h6 | demodulator straight |
| W2 | h10 to h14 | demodulator crossed |
| S1, S2, S3 | h1 to h4, h5, h6 and h9 to h12, h13, h14 | LPF input parts sampling |
| S1E, S2E, S3E | as S1, S2, S3, opening 2 to 4 ns earlier | VMID side of each part, for bottom-plate sampling |
| XF | h7, h8, h15, h0 | parts flipped across C2 |
| RST | h15 | reset to VMID, ending at least 5 ns before the rising carrier edge |
| CM | as RST, up to 1 ns later | CA CMFB refresh, with CMB crossing at the same instant |
| LCM | as S3, up to 1 ns later | LPF CMFB share, with LCMB crossing at the same instant |
| CH | h1 to h8 | LPF OTA chopper state |

`clkdrv` delays every turn-on, so a phase that turns on at the same CLK8 edge as another turns off follows
it by at least 5 ns.

## Results

The first table is the shipped design with the drawn core extracted, each channel bench at the corner's own
trim code. Every figure is from the clean-clone `.ci/run` of commit 55dfd94 on 8 cores, whose circuit is the
one shipped, as its benches printed them (that run was stopped after two hours, before signoff wrote its
report), except those marked sim, which are `signoff sim` runs of commit eebe31c. The offset figures are the mean minus and plus 3 sigma
of the ten printed samples, computed here with the sample standard deviation. A blank cell is a corner at
which the row is not judged.

| row | limit | unit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| gain_drift | <= 2 | % | 1.307 | 1.366 | 1.447 |
| linearity (7 us runs) | <= 0.5 | % FS | 0.1392 | 0.1751 | 0.2301 |
| linearity_held (100 us runs), judged at fast_hot | <= 0.5 | % FS | 0.1442 sim, not judged | 0.2057 sim, not judged | 0.2155 sim |
| offset_trimmed | -0.5 to 0.5 | fF | -0.382, 0.337 | -0.279, 0.289 | -0.158, 0.212 |
| offset_untrimmed | reported | fF | -0.894, -0.358 | -5.089, -3.640 | 2.482, 3.462 |
| noise | <= 4 | zF/rtHz | 3.532 | 3.486 | 3.531 |
| settle_step | <= 50 | us | 42.73 | 45.22 | 43.66 |
| settle_overload | <= 50 | us | 42.24 | 44.62 | 43.04 |
| supply | <= 280 | uA | 275.65 |  |  |
| function_typical, function_corners | 22.5 to 27.5 at tt, 18.75 to 31.25 | mV/fF | 24.22 | 20.26 | 28.47 |
| stability_ca_dm | >= 60 | deg | 90.25 | 92.71 | 90.17 |
| stability_ca_cm | >= 45 | deg | 79.09 | 80.19 | 78.76 |
| stability_lpf_dm | >= 60 | deg | 87.60 | 83.11 | 88.03 |
| stability_lpf_cm | >= 45 | deg | 90.13 | 90.12 | 90.12 |
| startup | <= 100 | us | 99.84 | 85.81 sim | 69.13 sim |
| phase_gap | >= 5 | ns | 9.907 | 13.64 | 7.526 |
| phase_pattern | 0 |  | 0 | 0 | 0 |
| junction_forward | <= 200 | mV |  |  | 164.8 |

The table below is the schematic of commit 6d4092d, before the drawn core and the VMID divider, and is not the
shipped design. Every figure in it is from run F, the clean-clone `.ci/run` of that commit on 8 cores (exit 0,
SIGNOFF OPEN), on the schematic of every block, including `ca_core`. Each channel bench runs at the
corner's own trim code, at tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, res and cap high) and fast_hot
(ff, 1.98 V, 105 C, res and cap low). The static runs are 7 us long
and take the LPF's decay from its 20 kHz pole, the offset runs are 8 us long, and the settling and start-up
runs observe the 50 us and 100 us that their rows allow (design notes).

The offset rows give the mean minus and plus 3 sigma of 10 fixed-seed mismatch samples. The untrimmed
offset at the mid code is referred from each sample's run at the corner's code through the corner's LSB.
The noise row is an estimate from `.noise` of the charge amplifier in each window, folded at the release
instants, plus kT/C terms from the netlist's capacitors. The table is printed by `scripts/results_table.py`
from the run's `values.csv`. A blank cell is a corner at which the row is not judged.

| row | bench | limit | unit | tt | slow_cold | fast_hot | view |
|---|---|---|---|---|---|---|---|
| gain_drift | gainvt | <= 2 | % | 1.337 | 1.283 | 2.096 | schematic |
| linearity | linearity | <= 0.5 | % FS | 0.1264 | 0.1114 | 0.1969 | schematic |
| offset_trimmed | offset | >= -0.5 and <= 0.5 | fF | -0.1555, 0.2011 | -0.275, 0.2556 | -0.1645, 0.2413 | schematic |
| offset_untrimmed | offset | reported (stretch) | fF | -0.7534, -0.2234 | -4.617, -3.779 | 2.569, 3.282 | schematic |
| noise | noise | <= 4 | zF/rtHz | 3.481 | 3.436 | 3.493 | schematic |
| settle_step | settle | <= 50 | us | 42.69 | 43.02 | 42.75 | schematic |
| settle_overload | settle | <= 50 | us | 42.65 | 42.91 | 44.09 | schematic |
| supply | supply | <= 280 | uA | 269.8 |  |  | schematic |
| snr_stretch | model | >= 34 (stretch) | dB | not run | not run | not run | none |
| gain_drift_stretch | gainvt | <= 0.5 (stretch) | % | 1.337 | 1.283 | 2.096 | schematic |
| model_agreement | agree | <= 3 | % | not run | not run | not run | none |
| function_typical | sine | >= 22.5 and <= 27.5 | mV/fF | 24.42 |  |  | schematic |
| function_corners | sine | >= 18.75 and <= 31.25 | mV/fF | 24.42 | 20.7 | 28.6 | schematic |
| stability_ca_dm | stability | >= 60 | deg | 90.2 | 92.83 | 90.17 | schematic |
| stability_ca_cm | stability | >= 45 | deg | 71.11 | 71.3 | 71.11 | schematic |
| stability_lpf_dm | stability | >= 60 | deg | 87.59 | 83.11 | 88.16 | schematic |
| stability_lpf_cm | stability | >= 45 | deg | 90.09 | 90.06 | 90.27 | schematic |
| startup | startup | <= 100 | us | 71.88 | 78.95 | 67.69 | schematic |
| logic_bench | clkgen_bench | <= 0 |  | not run |  |  | none |
| logic_reset | clkgen_reset | <= 0 |  | not run |  |  | none |
| flow_violations | flow | <= 0 |  | not run |  |  | none |
| flow_setup | flow | >= 0 | ns | not run |  |  | none |
| flow_hold | flow | >= 0 | ns | not run |  |  | none |
| phase_gap | phases | >= 5 | ns | 10 | 13.77 | 7.525 | schematic |
| phase_pattern | phases | <= 0 |  | 0 | 0 | 0 | schematic |

Open, and listed with their reasons in `signoff/pending`:

- CI (`make check`) runs the drawn core's sign-off, the channel's `phases`, `stability` and `linearity`
  benches at their rows' corners and its `supply` and `sine` benches at tt. The gain drift, offset, noise,
  settling, start-up, junction and held-linearity rows and the planted fault run only in `make signoff`:
  the whole channel sign-off on the extracted core needs about 20 CPU-hours (the benches' printed CPU in the
  clean-clone `.ci/run` of commit 55dfd94 on 8 cores), and CI stops at two hours.
- The model and its agreement row, the second circuit fault, which must move a figure of the model, the
  logic bench, the logic reset test, the logic fault, the flow's three rows and the routed phase skew are
  not built yet.

The design notes give the CPU time of each bench of run F and the run under `taskset -c 0,1`.

![10 kHz sine at tt](doc/img/sine_tt.png)

The plot is the `sine` bench at tt with the drawn core extracted, from `make run` at commit e96e175
(code 13, 24.224 mV/fF, 27 ngspice CPU-minutes), drawn by the bench's own plot function from that run's
data. The run covers half a tone period after a 2 us start, and the fit takes out the LPF's start
transient. `make run` writes the same plot to `build/run/sine_tt.png`. The output carries the 1 MHz
chopping ripple of the two windows, which the fit and the settling benches average out over whole periods.

![ca_core layout](doc/img/ca_core_layout.png)

The charge amplifier core is drawn by `layout/ca_core.py` outwards from its input node. The input pair
sits on the axis between dummies with the input reset gates beside it, Cf+, the coupling plate and Cf-
sit just above it, mirrored about the axis, and VMID shunt columns separate them from the CRB and trim
columns. The current sources, the CMFB capacitors and Ch sit further out. Every net's track is placed
by hand in the script. The extraction puts 8.4 fF of wiring on INP, 50.1 and 49.6 fF on OUTP and OUTN,
and none from a trim plate or CRB onto INP, and the core is 846.0 by 92.9 um (`make wiring`, commit
4fffcbb). The picture is drawn by `make layout-image` from the same GDS. `signoff/ca_core.toml`
judges the core alone: Magic DRC, netgen LVS, a capacitance-only extraction, and Cr at all 32 trim
codes, monotonic and each step within half an LSB of the mean step, at three corners. Every channel
bench simulates that extraction.

## Using it

The project needs ngspice 45 with Verilator for d_cosim, the SKY130 kit under `$PDK_ROOT`, Python 3, Magic
and netgen for the drawn core (KLayout only for its picture), and `signoff`, the sign-off command installed
on the machine. Only a run whose last line is SIGNOFF PASS is
signed off. `make setup`, which every target below calls first, installs numpy, scipy, matplotlib, pytest and gdstk
from `requirements.txt` into a venv under `build/venv`.

| command | what it does |
|---|---|
| `make run` | builds the logic, runs the whole channel at typical with the 10 kHz sine, prints the gain and writes `build/run/sine_tt.png` |
| `make check` | everything CI runs: the logic build, the core layout, the measurement tests, the wiring figures, `signoff run` of the drawn core, which also compares the lock, and `signoff sim` of the `phases`, `stability` and `linearity` benches at their rows' corners and of `supply` and `sine` at tt, each against its rows |
| `make signoff` | `signoff run` on each configuration in `signoff/`, every row of the specification; on the extracted core it needs about 20 CPU-hours, and CI does not run it |
| `make layout-signoff` | the drawn core alone through `signoff/ca_core.toml`, then its wiring figures |
| `make wiring` | extracts the drawn core and prints each net's wiring and the couplings onto INP against their budgets |
| `make layout` | draws the charge amplifier core into `build/layout/ca_core.gds` (gdstk) |
| `make layout-image` | redraws `doc/img/ca_core_layout.png` from that layout with KLayout |
| `make tables` | remakes the gm/ID, switch and delay tables |
| `make review` | runs the design-review benches of `review/sanquil-review.toml`, which no sign-off row judges and CI does not run, and writes `doc/review-runs.md` |

`.ci/run` installs the system packages and calls `make check`. In a clean clone with an empty HOME, the
`.ci/run` of commit db50204 took 123 CPU-minutes, pinned to two cores that other simulations shared
(1 h 57 min). The channel's gain drift, offset, noise, settling, start-up, junction and held-linearity
rows and its planted fault run only in `make signoff`. What is not met yet is listed in `signoff/pending`,
which CI prints.
