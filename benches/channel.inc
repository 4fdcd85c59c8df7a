* DEFAULTS, OVERRIDDEN BY LATER .param LINES
.param code=16 pd_release=1u supply_ramp=10n

* A charge tolerance of 0.1 pC lets the step grow between edges. It moved the 10 kHz gain at tt
* by 0.24% against the default and cut the run time by 40%.
.option chgtol=1e-13

* SUPPLY AND REFERENCES
Vsupply vsupply 0 pwl(0 0 {supply_ramp} {vdd})
Rsupply vsupply vdd 0.5
Csupply vdd 0 100n
Vrefh_source refh_source 0 1.15
Rrefh refh_source vrefh 20
Crefh vrefh 0 10n
Vrefl_source refl_source 0 0.65
Rrefl refl_source vrefl 20
Crefl vrefl 0 10n

* BIAS CURRENT INTO THE PIN
Ibias 0 ibias dc 10u
Ribias ibias 0 10meg
Cibias ibias 0 2p

* CLOCK AND POWER-DOWN
Vclock clock_source 0 pulse(0 {vdd} 0 2n 2n 60.5n 125n)
Rclock clock_source clk8 50
Vpd pd_source 0 pwl(0 {vdd} {pd_release} {vdd} {pd_release + 2n} 0)
Rpd pd_source pd 1k

* TRIM PINS
Vtrim4 trim4_source 0 {vdd * floor(code / 16)}
Vtrim3 trim3_source 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
Vtrim2 trim2_source 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vtrim1 trim1_source 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vtrim0 trim0_source 0 {vdd * (code - 2 * floor(code / 2))}
Rtrim4 trim4_source trim4 1k
Rtrim3 trim3_source trim3 1k
Rtrim2 trim2_source trim2 1k
Rtrim1 trim1_source trim1 1k
Rtrim0 trim0_source trim0 1k

* SENSOR
* Cs follows v(cs_ff) in fF. Its charge sits on a 1 fF integrator node and the F source
* returns that capacitor's current, so the charge moved is exactly Cs V; a ddt() current
* leaked charge with the time step.
Bsensor_charge sensor_q 0 v = v(cs_ff) * v(plate, sense)
Vsensor_current sensor_q sensor_c 0
Csensor_unit sensor_c 0 1f
Fsensor plate sense Vsensor_current 1
Cparasitic sense 0 10f
Cplate_pad plate 0 1p

* CHANNEL AND ITS LOAD
Xdut vdd 0 vrefh vrefl ibias clk8 pd trim4 trim3 trim2 trim1 trim0 plate sense outp outn sanquil
Cload_p outp 0 2p
Cload_n outn 0 2p
