vmid block bench: VMID level, reference current and recovery from a reset dump
.include $ROOT/ip/vmid.spice

* REFERENCES
Vrefh refh_src 0 1.15
Vrefl refl_src 0 0.65
Rrefh refh_src refh 20
Rrefl refl_src refl 20
Xvmid refh refl vmid 0 vmid

* RESET DUMP
* 158 fC into VMID over 20 ns at 1 us, the common-mode charge the divider's capacitor is sized for
Idump 0 vmid pulse(0 7.9u 1u 1n 1n 19n 100u)

.tran 5n 40u 0 50n
.save v(vmid) v(refh) v(refl) i(Vrefh)

.control
set num_threads=1
run
meas tran level find v(vmid) at=0.99u
meas tran target find v(refh) at=0.99u
meas tran lower find v(refl) at=0.99u
meas tran peak max v(vmid) from=1u to=1.2u
meas tran iref avg i(Vrefh) from=0.5u to=0.99u
let band = level + 0.1m
meas tran back when v(vmid)=band fall=1 td=1.02u
let vmid_v = level
let vmid_error_mv = 1e3 * (level - (target + lower) / 2)
let dump_mv = 1e3 * (peak - level)
let recover_us = (back - 1u) * 1e6
let refh_ua = -iref * 1e6
echo "vmid_v = $&vmid_v"
echo "vmid_error_mv = $&vmid_error_mv"
echo "dump_mv = $&dump_mv"
echo "recover_us = $&recover_us"
echo "refh_ua = $&refh_ua"
.endc
.end
