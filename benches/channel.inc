* DEFAULTS, OVERRIDDEN BY LATER .param LINES
* The defaults start awake: the supply is up and PD is low, so the operating point is the running
* channel. A start-up run sets supply_start=0 (ramp from 0 V) or pd_start=1 (PD released later).
.param supply_start=1 supply_ramp=10n pd_start=0 pd_release=0

* SUPPLY AND REFERENCES
* Every source that drives a pin follows the supply while it ramps, as a board's would. Each pin
* is fed through a zero-volt source behind its decoupling, which carries that pin's current alone.
Vsupply vsupply 0 pwl(0 {supply_start * vdd} {supply_ramp} {vdd})
Rsupply vsupply vdd_board 0.5
Csupply vdd_board 0 100n
Vvdd_pin vdd_board vdd 0
Brefh_source refh_source 0 v = 1.15 * v(vsupply) / {vdd}
Rrefh refh_source refh_board 20
Crefh refh_board 0 10n
Vrefh_pin refh_board vrefh 0
Brefl_source refl_source 0 v = 0.65 * v(vsupply) / {vdd}
Rrefl refl_source refl_board 20
Crefl refl_board 0 10n
Vrefl_pin refl_board vrefl 0

* BIAS CURRENT INTO THE PIN
* A PMOS-like source from the supply: 10 uA until its pin comes within about 0.1 V of the
* supply, and never above it, at power-up either. Vsupply carries it, but only i(Vibias_pin)
* reaches the chip.
Bibias vsupply ibias_board i = 10u * tanh(max(v(vsupply, ibias_board), 0) / 0.05)
Ribias ibias_board 0 10meg
Cibias ibias_board 0 2p
Vibias_pin ibias_board ibias 0

* CLOCK AND POWER-DOWN
* The clock unit is a pulse source, so its 2 ns edges are breakpoints. Without them ngspice stepped
* over an edge in up to 14 ns, and the logic moved the phases by as much from period to period.
Vclock_unit clock_unit 0 pulse(0 1 0 2n 2n 60.5n 125n)
Bclock clock_source 0 v = v(vsupply) * v(clock_unit)
Rclock clock_source clk8 50
Vpd_unit pd_unit 0 pwl(0 {pd_start} {pd_release + 1n} {pd_start} {pd_release + 3n} 0)
Bpd pd_source 0 v = v(vsupply) * v(pd_unit)
Rpd pd_source pd 1k

* TRIM PINS
* The run writes Vtrim4_unit .. Vtrim0_unit, 0 or 1 for each bit, as steps in time.
Btrim4 trim4_source 0 v = v(vsupply) * v(trim4_unit)
Btrim3 trim3_source 0 v = v(vsupply) * v(trim3_unit)
Btrim2 trim2_source 0 v = v(vsupply) * v(trim2_unit)
Btrim1 trim1_source 0 v = v(vsupply) * v(trim1_unit)
Btrim0 trim0_source 0 v = v(vsupply) * v(trim0_unit)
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
