* ca_core charge gain: differential output step per fF of Cs, bias block as schematic
.include $ROOT/ip/ca_core.spice
.include $ROOT/ip/bias.spice

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vmid mid 0 0.9
Rmid mid vmid 1k
Vzero zero 0 0
Vpd pd 0 0
Vtrimhi trimhi 0 {vdd}
Iref 0 ibias 10u
Xbias ibias pd vbn vbnc vbpc vbp lpn lpnc lppc lpp vdd 0 bias

* CARRIER AND RESET
* One carrier period is 1 us with the rising plate edge at t = 0. RST covers h15 and ends
* 5 ns before the edge.
Vplate platesrc 0 pulse(0.65 1.15 0 1n 1n 499n 1u)
Vcrb crbsrc 0 pulse(1.15 0.65 0 1n 1n 499n 1u)
Vrst rstsrc 0 pulse(0 {vdd} 938n 1n 1n 55n 1u)
Vrstb rstbsrc 0 pulse({vdd} 0 938n 1n 1n 55n 1u)
Rplate platesrc plate 100
Rcrb crbsrc crb 100
Rrst rstsrc rst 100
Rrstb rstbsrc rstb 100

* CORE, mid trim code
Cs plate inp 25.7f
Cp inp 0 10f
Xca inp inn outp outn crb vmid trimhi zero zero zero zero rst rstb rst rstb
+ vbn vbnc vbpc vbp pd vdd 0 ca_core

* The CMFB refresh takes several periods to settle the output common mode, so the run starts
* from the settled levels instead of from zero charge on the sense caps.
.ic v(outp)=0.9 v(outn)=0.9 v(xca.cmc)=0.72 v(inp)=0.9 v(inn)=0.9

.control
set num_threads=1
save v(outp) v(outn)
let steps = vector(2)
let cases = vector(2)
let cases[0] = 20.7f
let cases[1] = 30.7f
let index = 0
while index < 2
  let value = cases[index]
  alter Cs = $&value
  tran 0.5n 6u 0 1n
  let diff = v(outp) - v(outn)
  meas tran high find diff at=5.4375u
  meas tran low find diff at=5.9375u
  let steps[index] = high - low
  let index = index + 1
end
let gain = 1e3 * (steps[1] - steps[0]) / 10
echo "gain_mv_ff = $&gain"
.endc
.end
