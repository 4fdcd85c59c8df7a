Switch on-resistance over 0.6 to 1.2 V with the gate fully on

.include $ROOT/ip/carrier.spice
.include $ROOT/ip/demod.spice
.include $ROOT/ip/ca_core.spice
.include $ROOT/ip/lpf.spice

Vdd vdd 0 {vdd}
Vgb gb 0 0
Vin a 0 0.9

* Each switch carries 10 mV from A to B, so R = 10 mV / I.
Xdemod a b2 vdd gb vdd 0 demod_tg
V2 a b2 10m
Xreset a b3 vdd gb ca_reset_tg
V3 a b3 10m
Xlpf a b4 vdd gb vdd 0 lpf_tg
V4 a b4 10m

* CARRIER
* Every carrier switch passes one reference, so each is held 10 mV short of the level it drives.
Vrefh refh 0 1.15
Vrefl refl 0 0.65
Xcar vdd 0 refh refl plate1 crb1 vdd 0 carrier
Xcarb 0 vdd refh refl plate2 crb2 vdd 0 carrier
V5 refh plate1 10m
V6 crb1 refl 10m
V7 plate2 refl 10m
V8 refh crb2 10m

.control
dc Vin 0.6 1.2 0.05
let carrier_min = 1
foreach branch v5 v6 v7 v8
  let current = vecmin(abs(i($branch)))
  if current < carrier_min
    let carrier_min = current
  end
end
let ron_carrier_max_ohm = 0.01/carrier_min
let ron_demod_max_ohm = 0.01/vecmin(abs(i(V2)))
let ron_ca_reset_max_ohm = 0.01/vecmin(abs(i(V3)))
let ron_lpf_max_ohm = 0.01/vecmin(abs(i(V4)))
echo "ron_carrier_max_ohm = $&ron_carrier_max_ohm"
echo "ron_demod_max_ohm = $&ron_demod_max_ohm"
echo "ron_ca_reset_max_ohm = $&ron_ca_reset_max_ohm"
echo "ron_lpf_max_ohm = $&ron_lpf_max_ohm"
.endc
.end
