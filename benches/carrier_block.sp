carrier block bench: plate and CRB levels and their settling after each carrier edge
.include $ROOT/ip/carrier.spice

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vrefh refh_src 0 1.15
Vrefl refl_src 0 0.65
Rrefh refh_src refh 20
Rrefl refl_src refl 20
Crefh refh 0 10n
Crefl refl 0 10n

* CARRIER PHASES
Vcar car_src 0 pulse(0 {vdd} 0 1n 1n 489n 1u)
Vcarb carb_src 0 pulse(0 {vdd} 500n 1n 1n 489n 1u)
Rcar car_src car 100
Rcarb carb_src carb 100

* LOADS
* 1 pF of plate pad with the sensor on the plate. CRB sees the fixed units in series with the
* bridge node and the trim units at code 31, about 1 pF.
Xcar car carb refh refl plate crb vdd 0 carrier
Cpad plate 0 1p
Cs plate sense 25.7f
Cp sense 0 10f
Ccrb crb 0 1p

.tran 0.1n 3u 0 0.5n
.save v(plate) v(crb) v(refh) v(refl)

.control
set num_threads=1
run
meas tran high find v(refh) at=2.49u
meas tran low find v(refl) at=2.49u
meas tran plate_high find v(plate) at=2.49u
meas tran plate_low find v(plate) at=2.99u
meas tran crb_low find v(crb) at=2.49u
meas tran crb_high find v(crb) at=2.99u

* time from each edge until the line stays within 0.1% of the 0.5 V step
let band = 0.5m
let up = plate_high - band
let down = plate_low + band
meas tran plate_rise when v(plate)=up rise=last from=2u to=2.49u
meas tran plate_fall when v(plate)=down fall=last from=2.5u to=2.99u
let crb_up = crb_high - band
let crb_down = crb_low + band
meas tran crb_rise when v(crb)=crb_up rise=last from=2.5u to=2.99u
meas tran crb_fall when v(crb)=crb_down fall=last from=2u to=2.49u
let settles = vector(4)
let settles[0] = plate_rise - 2u
let settles[1] = plate_fall - 2.5u
let settles[2] = crb_fall - 2u
let settles[3] = crb_rise - 2.5u
let settle_ns = vecmax(settles) * 1e9
let plate_error_mv = 1e3 * max(abs(plate_high - high), abs(plate_low - low))
let crb_error_mv = 1e3 * max(abs(crb_high - high), abs(crb_low - low))
echo "plate_high_v = $&plate_high"
echo "plate_low_v = $&plate_low"
echo "crb_high_v = $&crb_high"
echo "crb_low_v = $&crb_low"
echo "plate_error_mv = $&plate_error_mv"
echo "crb_error_mv = $&crb_error_mv"
echo "settle_ns = $&settle_ns"
.endc
.end
