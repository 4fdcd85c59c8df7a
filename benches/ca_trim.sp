* ca_core trim: Cr from CRB to INP at every trim code, its steps and their spread
.include $ROOT/ip/ca_core.spice

* SUPPLIES AND HELD NODES
* INP, INN and both outputs sit on sources at VMID and the OTA's bias lines hold it off, so only
* capacitors carry the 1 MHz current from CRB into INP.
Vdd vdd 0 {vdd}
Vmid vmid 0 0.9
Vhigh high 0 {vdd}
Vlow low 0 0
Vinp inp 0 dc 0.9 ac 0
Vinn inn 0 dc 0.9
Voutp outp 0 dc 0.9
Voutn outn 0 dc 0.9
Vcrb crb 0 dc 0.9 ac 1

* TRIM PINS, each VDD times its bit, set by the control loop
Etrim4 trim4 0 high 0 0
Etrim3 trim3 0 high 0 0
Etrim2 trim2 0 high 0 0
Etrim1 trim1 0 high 0 0
Etrim0 trim0 0 high 0 0

Xca inp inn outp outn crb vmid trim4 trim3 trim2 trim1 trim0 low high low high
+ low low high high low vdd 0 ca_core

.control
set num_threads=1
let cr = vector(32)
let code = 0
while code < 32
  let bit = floor(code / 16)
  alter Etrim4 gain = $&bit
  let bit = floor(code / 8) - 2 * floor(code / 16)
  alter Etrim3 gain = $&bit
  let bit = floor(code / 4) - 2 * floor(code / 8)
  alter Etrim2 gain = $&bit
  let bit = floor(code / 2) - 2 * floor(code / 4)
  alter Etrim1 gain = $&bit
  let bit = code - 2 * floor(code / 2)
  alter Etrim0 gain = $&bit
  ac lin 1 1meg 1meg
  let cr[code] = abs(i(Vinp)) / (2 * pi * 1e6) * 1e15
  let code = code + 1
end

* FIGURES
let steps = cr[1,31] - cr[0,30]
let mean_step = (cr[31] - cr[0]) / 31
let step_min = vecmin(steps)
let step_max = vecmax(steps)
let monotonic = step_min gt 0
let worst = vecmax(abs(steps - mean_step)) / mean_step
let code0 = cr[0]
let code31 = cr[31]
echo "cr_code0_ff = $&code0"
echo "cr_code31_ff = $&code31"
echo "step_min_ff = $&step_min"
echo "step_max_ff = $&step_max"
echo "mean_step_ff = $&mean_step"
echo "monotonic = $&monotonic"
echo "worst_step_error_lsb = $&worst"
.endc
.end
