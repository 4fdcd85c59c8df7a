# Block benches at the crossings of the ranges

The three project corners move process, supply, temperature and passives together. The slow corner
(slow_cold) is ss at 1.62 V and -40 C with the poly resistors and MIM capacitors high, and the fast
corner (fast_hot) is ff at 1.98 V and 105 C with both low. A block can depend on one of these
pairings, for instance on an RC delay that is long wherever thresholds are high. The specification
therefore asks for each block's shortest bench once, outside CI, at the crossings that its ranges
allow. We ran the four crossings below on the schematic, without mismatch.

| corner | process | vdd | temp | res, cap | nearest project corner |
|---|---|---|---|---|---|
| `slow_cold_typical` | ss | 1.62 V | -40 C | typical | slow_cold |
| `fast_hot_low_supply` | ff | 1.62 V | 105 C | low | fast_hot |
| `slow_cold_passives_low` | ss | 1.62 V | -40 C | low | slow_cold |
| `fast_hot_passives_high` | ff | 1.98 V | 105 C | high | fast_hot |

## Runs

`review/crossings.toml` is a configuration of kind models with no rows, so it judges nothing and CI
does not run it. It holds the four crossings, the three project corners with their locked values
for comparison, and the block decks. Every bench ran once at every corner with

    SANQUIL_SLOTS=2 signoff sim review/crossings.toml BENCH --corner NAME --out build/signoff/cross_NAME_BENCH

after `make setup clkgen`. No run logged a stale co-simulator. The decks that `signoff/sanquil.toml` also lists (`phases.sp`,
`precharge_block.sp`, `stability_precharge.sp`) print the same figures through it at tt,
slow_cold and fast_hot.

| block | bench | what it shows |
|---|---|---|
| ca_core | `ca_gain.sp` | W1 to W2 output step per fF (2Q/Cf) at the mid trim code |
| ca_core | `stability_ca.sp` | DM and CM loop phase margin in the hold configuration, loaded and unloaded |
| lpf | `lpf_block.sp` | DC gain, pole, transfer error and output common mode |
| lpf | `stability_lpf.sp` | DM and CM loop phase margin in the transfer configuration |
| precharge | `precharge_block.sp` | remainder and levels at the end of PRE (51.5 ns) over 0.6 to 1.25 V |
| precharge | `stability_precharge.sp` | loop phase margin, loop gain and static offset while driving the parts |
| carrier, demod | `switch_ron.sp` | largest on-resistance over 0.6 to 1.2 V, also of the CA reset and LPF gates |
| carrier | `carrier_block.sp` | plate and CRB levels and their settling to 0.1% after each edge |
| bias | `bias_block.sp` | current of a reference-stack copy on every line, and the current in power-down |
| vmid | `vmid_block.sp` | VMID against the reference midpoint, and the step and recovery after a 158 fC dump |
| clkdrv, clkgen | `phases.sp` | pattern, non-overlap, bottom-plate lead, reset lead and edges, clkgen in d_cosim |

Bias, vmid and carrier had no bench of their own, so `bias_block.sp`, `vmid_block.sp` and
`carrier_block.sp` were added. The demodulator's bench is its line in `switch_ron.sp`. The longer
`ca_block.sp` and the channel benches were not run at the crossings.

## Results

Columns are tt, slow_cold and fast_hot, then the four crossings in the order of the table above.

| block | bench | figure | tt | slow_cold | fast_hot | ss typical | ff 1.62 V | ss low | ff high |
|---|---|---|---|---|---|---|---|---|---|
| ca_core | `ca_gain` | `gain_mv_ff` | 49.67 | 42.01 | 59.02 | 49.65 | 58.65 | 59.20 | 41.92 |
| ca_core | `stability_ca` | `ca_dm_pm_deg` | 90.1 | 92.1 | 90.3 | 91.8 | 91.1 | 91.5 | 90.3 |
| ca_core | `stability_ca` | `ca_cm_pm_deg` | 71.1 | 71.6 | 70.8 | 71.4 | 71.0 | 71.2 | 71.2 |
| ca_core | `switch_ron` | `ron_ca_reset_max_ohm` | 7788 | 15980 | 2743 | 15980 | 8029 | 15980 | 2743 |
| lpf | `lpf_block` | `lpf_dc_gain_vv` | 0.9964 | 0.9957 | 0.9964 | 0.9960 | 0.9961 | 0.9963 | 0.9956 |
| lpf | `lpf_block` | `lpf_pole_khz` | 20.12 | 19.95 | 20.06 | 19.99 | 20.06 | 19.99 | 20.17 |
| lpf | `lpf_block` | `lpf_xf_error_pct` | 0.05 | 0.82 | -0.02 | 0.57 | 0.12 | 0.37 | 0.02 |
| lpf | `lpf_block` | `lpf_out_cm_v` | 0.901 | 0.905 | 0.896 | 0.905 | 0.899 | 0.906 | 0.897 |
| lpf | `stability_lpf` | `lpf_dm_pm_deg` | 87.6 | 83.1 | 88.2 | 83.0 | 87.5 | 82.9 | 88.2 |
| lpf | `stability_lpf` | `lpf_cm_pm_deg` | 90.1 | 90.1 | 90.3 | 90.1 | 90.3 | 90.1 | 90.2 |
| lpf | `switch_ron` | `ron_lpf_max_ohm` | 928 | 1756 | 372 | 1756 | 1077 | 1756 | 372 |
| precharge | `precharge_block` | `remainder_max_mv` | 21.6 | 22.4 | 66.7 | 25.0 | 67.3 | 27.7 | 54.7 |
| precharge | `precharge_block` | `level_high_v` | 1.271 | 1.272 | 1.289 | 1.275 | 1.281 | 1.278 | 1.280 |
| precharge | `precharge_block` | `level_low_v` | 0.601 | 0.596 | 0.640 | 0.594 | 0.639 | 0.592 | 0.640 |
| precharge | `precharge_block` | `idd_on_ua` | 135.6 | 101.5 | 181.9 | 99.7 | 169.5 | 97.9 | 192.7 |
| precharge | `precharge_block` | `idd_off_ua` | 3.0 | 2.6 | 17.5 | 2.6 | 13.9 | 2.6 | 17.6 |
| precharge | `stability_precharge` | `pc_dm_pm_deg` | 91.2 | 117.4 | 89.8 | 114.4 | 96.7 | 111.4 | 90.0 |
| precharge | `stability_precharge` | `pc_cm_pm_deg` | 86.3 | 112.2 | 84.5 | 109.1 | 91.4 | 105.8 | 85.8 |
| precharge | `stability_precharge` | `pc_dm_gain_db` | 39.1 | 41.3 | 34.9 | 40.7 | 34.0 | 39.9 | 36.7 |
| precharge | `stability_precharge` | `offset_p_mv` | 6.3 | 5.1 | 20.5 | 5.1 | 18.2 | 5.2 | 18.6 |
| carrier | `carrier_block` | `settle_ns` | 11.0 | 14.6 | 10.4 | 14.6 | 10.2 | 14.6 | 10.4 |
| carrier | `carrier_block` | `plate_error_mv` | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| carrier | `switch_ron` | `ron_carrier_max_ohm` | 1324 | 1470 | 1281 | 1470 | 1247 | 1470 | 1281 |
| demod | `switch_ron` | `ron_demod_max_ohm` | 252 | 461 | 141 | 461 | 282 | 461 | 141 |
| bias | `bias_block` | `n_ca_ua` | 9.93 | 9.93 | 9.94 | 9.93 | 9.94 | 9.93 | 9.94 |
| bias | `bias_block` | `p_ca_ua` | 9.75 | 9.70 | 9.77 | 9.70 | 9.75 | 9.70 | 9.77 |
| bias | `bias_block` | `psat_v` | 0.292 | 0.200 | 0.378 | 0.200 | 0.360 | 0.200 | 0.378 |
| bias | `bias_block` | `idd_ua` | 22.4 | 22.1 | 22.7 | 22.1 | 22.6 | 22.1 | 22.7 |
| bias | `bias_block` | `off_na` | 0.004 | 0.003 | 0.081 | 0.003 | 0.081 | 0.003 | 0.081 |
| vmid | `vmid_block` | `vmid_error_mv` | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| vmid | `vmid_block` | `dump_mv` | 0.98 | 0.88 | 1.09 | 0.98 | 1.09 | 1.09 | 0.88 |
| vmid | `vmid_block` | `recover_us` | 0.90 | 1.04 | 0.76 | 0.86 | 0.76 | 0.69 | 1.15 |
| clkdrv, clkgen | `phases` | `pattern_errors` | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| clkdrv, clkgen | `phases` | `min_gap_ns` | 10.00 | 13.77 | 7.53 | 10.70 | 8.40 | 7.95 | 12.54 |
| clkdrv, clkgen | `phases` | `bottom_lead_min_ns` | 2.56 | 3.65 | 2.24 | 2.65 | 1.85 | 1.77 | 4.24 |
| clkdrv, clkgen | `phases` | `rst_lead_ns` | 10.00 | 13.78 | 8.14 | 10.70 | 8.40 | 7.96 | 13.75 |
| clkdrv, clkgen | `phases` | `rst_high_ns` | 47.1 | 41.2 | 49.9 | 45.3 | 49.5 | 49.2 | 42.0 |
| clkdrv, clkgen | `phases` | `edge_max_ns` | 1.51 | 1.86 | 1.30 | 1.72 | 1.62 | 1.63 | 1.49 |
| clkdrv, clkgen | `phases` | `idd_ua` | 16.6 | 14.5 | 25.1 | 14.5 | 17.7 | 14.5 | 26.4 |

Every row of the specification that a block figure maps onto holds at every crossing.

- phase_gap (at least 5 ns) has its least value at fast_hot (7.53 ns). The crossings give 7.95 to
  12.54 ns, and phase_pattern is 0 everywhere.
- The reset ends at least 7.96 ns before the rising carrier edge, where the timing needs 5 ns.
- The stability rows (60 deg DM, 45 deg CM) keep at least 82.9 deg DM (LPF) and 71.0 deg CM
  (charge amplifier). The precharge loops keep at least 89.8 and 84.5 deg, both at fast_hot.
- The charge gain follows the MIM corner alone. The ss crossing with low capacitors gives
  59.20 mV/fF against 59.02 at fast_hot, and the ff crossing with high capacitors 41.92 against
  42.01 at slow_cold, so the transistors, supply and temperature move it by under 0.7%.
- The bias currents move by under 0.6% and the LPF pole stays within 19.95 to 20.17 kHz.

## What misses

- **Precharge remainder at the slow crossings.** At slow_cold the precharge ends every step within
  25 mV of its target (22.4 mV), the margin by which the design notes (Precharge buffer too slow to
  turn on) call the 0.6 to 1.25 V range reached. With typical or low capacitors the same slow
  transistors end 25.0 mV and 27.7 mV away. The worst case is the common-mode step to 1.25 V, which
  overshoots to 1.275 and 1.278 V. At 1.62 V the PMOS-input stage has no headroom at 1.25 V, so the
  NMOS-input stage alone stops the step. Two copies of the `slow_cold_passives_low` deck in plain
  ngspice separate the passives. Res low with cap high gives 22.7 mV and res high with cap low
  29.9 mV, so the capacitors decide it, most likely because the smaller parts slew faster into the
  same loop delay. This is a margin of the design notes, not a row of the specification, and the
  levels still span 0.59 to 1.28 V. The remainder goes to the charge amplifier, which the pending
  gain-drift row carries. A smaller NMOS output replica (XNR at 1.5 um in place of 3 um) gave
  28.7 mV on a copy of the same deck, so it is not the fix, and the block was left as it is.
- **Precharge remainder at the fast crossings.** Both ff crossings repeat the remainder of fast_hot
  (67.3 mV at 1.62 V and 54.7 mV with high passives, against 66.7 mV). It is already listed with the
  gain-drift row.

Margins that shrink at a crossing but still hold:

- The bottom-plate lead falls to 1.77 ns at ss with low passives and 1.85 ns at ff and 1.62 V,
  against at least 2.24 ns at the project corners, with edges of about 1.6 ns. `clkdrv_sample` times
  the input switch from a poly RC and an NMOS threshold, which track each other only while the
  resistors follow the process.
- The VMID step after a 158 fC dump is 1.09 mV with low capacitors, against the 1 mV that the divider
  capacitor was sized for. fast_hot shows the same.
- The demodulator's on-resistance doubles at ff when the supply drops to 1.62 V (141 to 282 Ohm), and
  stays under the 461 Ohm of the slow corners.

## Charge-amplifier reference after the temperature-rising bias

The charge amplifier later took its bias lines from a reference whose current rises with temperature
(design notes, gain drift, attempt 3). That reference subtracts VGS/R of a high-poly resistor from a
fixed current, so its current also follows the resistor corner. We reran the blocks it feeds at commit
8e4277d (schematic, the same `signoff sim review/crossings.toml` commands), and `gainvt` at the two
crossings of the passives through a temporary copy of that configuration with the channel bench added.

| block | bench | figure | tt | slow_cold | fast_hot | ss typical | ff 1.62 V | ss low | ff high |
|---|---|---|---|---|---|---|---|---|---|
| bias | `bias_block` | `n_ca_ua` | 9.81 | 9.27 | 10.07 | 7.31 | 10.01 | 4.76 | 13.87 |
| bias | `bias_block` | `p_ca_ua` | 9.71 | 9.50 | 9.65 | 7.54 | 9.58 | 4.95 | 13.38 |
| bias | `bias_block` | `idd_ua` | 36.2 | 35.7 | 36.8 | 35.2 | 36.5 | 34.6 | 37.6 |
| ca_core | `ca_gain` | `gain_mv_ff` | 49.67 | 42.01 | 59.03 | 49.69 | 58.73 | 59.29 | 41.91 |
| ca_core | `stability_ca` | `ca_dm_pm_deg` | 90.2 | 92.8 | 90.2 | 92.3 | 90.9 | 91.6 | 90.3 |
| ca_core | `stability_ca` | `ca_cm_pm_deg` | 71.1 | 71.3 | 71.1 | 71.3 | 71.3 | 71.3 | 70.7 |
| channel | `gainvt` | `drift_pct` | 1.34 | 1.28 | 2.10 | | | 0.97 | 1.51 |

The `gainvt` figures at the project corners are from the clean-clone run of 6d4092d. At ss with low
passives the reference gives half its typical current, and at ff with high passives 1.4 times. The
stability rows and the gain drift still hold there (0.97% and 1.51%), and the charge gain still follows the MIM corner, but the
amplifier's current now spreads with the poly resistors, which the earlier rows of this note did not
show. The noise, settling and start-up benches were not run at the crossings.
