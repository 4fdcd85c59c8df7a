vmid block bench: VMID level, reference and buffer current, recovery from a reset dump, droop under a start's draw
.include $ROOT/ip/vmid.spice

* SUPPLY, REFERENCES AND BIAS
Vdd vdd 0 {vdd}
Vrefh refh_src 0 1.15
Vrefl refl_src 0 0.65
Rrefh refh_src refh 20
Rrefl refl_src refl 20
Vpd pd 0 0
* 10 uA out of a 10 um PMOS, as the bias block's VBP_LP line
Ibp vbp 0 10u
XBP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 as=2.9 ad=2.9 ps=20.58 pd=20.58
Xvmid refh refl vmid vbp pd vdd 0 vmid

* LOADS
* 158 fC into VMID over 20 ns at 1 us, the common-mode charge that the decoupling is sized for,
* and from 10 to 30 us the 8 uA that the LPF's parts drew from VMID after an awake start
Idump 0 vmid pulse(0 7.9u 1u 1n 1n 19n 100u)
Idraw vmid 0 pulse(0 8u 10u 100n 100n 20u 100u)

.tran 5n 40u 0 20n
.save v(vmid) v(refh) v(refl) i(Vrefh) i(Vdd)

.control
set num_threads=1
run
meas tran level find v(vmid) at=0.99u
meas tran target find v(refh) at=0.99u
meas tran lower find v(refl) at=0.99u
meas tran peak max v(vmid) from=1u to=1.5u
meas tran iref avg i(Vrefh) from=0.5u to=0.99u
meas tran isupply avg i(Vdd) from=0.5u to=0.99u
meas tran lowest min v(vmid) from=10u to=30u
let band = level + 0.1m
meas tran back when v(vmid)=band fall=1 td=1.02u
let vmid_v = level
let vmid_error_mv = 1e3 * (level - (target + lower) / 2)
let dump_mv = 1e3 * (peak - level)
let recover_us = (back - 1u) * 1e6
let draw_droop_mv = 1e3 * (level - lowest)
let refh_ua = -iref * 1e6
let buffer_ua = -isupply * 1e6 - 10
echo "vmid_v = $&vmid_v"
echo "vmid_error_mv = $&vmid_error_mv"
echo "dump_mv = $&dump_mv"
echo "recover_us = $&recover_us"
echo "draw_droop_mv = $&draw_droop_mv"
echo "refh_ua = $&refh_ua"
echo "buffer_ua = $&buffer_ua"
.endc
.end
