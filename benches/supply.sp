Sanquil supply: current from VDD and IBIAS over whole carrier periods
.include $ROOT/ip/sanquil.spice
.include $ROOT/benches/channel.inc
.param code=16 pd_release=1u

Vcs cs_ff 0 dc 25.7

.tran 5n 40u 0 20n
.save i(Vsupply) i(Ibias)
.control
run
meas tran idd_avg avg i(Vsupply) from=30u to=40u
let total_ua = (-idd_avg + 10u) * 1e6
echo "idd_ua = $&total_ua"
.endc
.end
