bias block bench: mirrored current of every bias line, awake and in power-down
.include $ROOT/ip/bias.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vpd pd 0 0
Vout out 0 0.9
Bibias vdd ibias i = 10u * tanh(max(v(vdd, ibias), 0) / 0.05)
Ribias ibias 0 10meg

Xbias ibias pd vbn_ca vbnc_ca vbpc_ca vbp_ca vbn_lp vbnc_lp vbpc_lp vbp_lp vdd 0 bias

* REPLICA LOADS
* Each line pair drives a copy of its reference stack, so every output should carry 10 uA.
XNCA nca vbn_ca 0 0 sky130_fd_pr__nfet_01v8 L=1 W=5 as=1.45 ad=1.45 ps=10.58 pd=10.58
XNCAC dnca vbnc_ca nca 0 sky130_fd_pr__nfet_01v8 L=0.5 W=5 as=1.45 ad=1.45 ps=10.58 pd=10.58
Vnca out dnca 0
XNLP nlp vbn_lp 0 0 sky130_fd_pr__nfet_01v8 L=1 W=5 as=1.45 ad=1.45 ps=10.58 pd=10.58
XNLPC dnlp vbnc_lp nlp 0 sky130_fd_pr__nfet_01v8 L=0.5 W=5 as=1.45 ad=1.45 ps=10.58 pd=10.58
Vnlp out dnlp 0
XPCA pca vbp_ca vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 nf=2 as=2.9 ad=1.45 ps=21.16 pd=10.58
XPCAC dpca vbpc_ca pca vdd sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=2 as=2.9 ad=1.45 ps=21.16 pd=10.58
Vpca dpca out 0
XPLP plp vbp_lp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=10 nf=2 as=2.9 ad=1.45 ps=21.16 pd=10.58
XPLPC dplp vbpc_lp plp vdd sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=2 as=2.9 ad=1.45 ps=21.16 pd=10.58
Vplp dplp out 0

.control
set num_threads=1
op
let n_ca_ua = i(Vnca) * 1e6
let n_lp_ua = i(Vnlp) * 1e6
let p_ca_ua = i(Vpca) * 1e6
let p_lp_ua = i(Vplp) * 1e6
let idd_ua = -i(Vdd) * 1e6 - p_ca_ua - p_lp_ua
let vbn_v = v(vbn_ca)
let vbp_v = v(vbp_ca)
let nsat_v = v(nca)
let psat_v = v(vdd) - v(pca)
echo "n_ca_ua = $&n_ca_ua"
echo "n_lp_ua = $&n_lp_ua"
echo "p_ca_ua = $&p_ca_ua"
echo "p_lp_ua = $&p_lp_ua"
echo "idd_ua = $&idd_ua"
echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"
echo "nsat_v = $&nsat_v"
echo "psat_v = $&psat_v"

* POWER-DOWN
let supply = v(vdd)
alter Vpd dc = $&supply
op
let off_na = (abs(i(Vnca)) + abs(i(Vnlp)) + abs(i(Vpca)) + abs(i(Vplp))) * 1e9
echo "off_na = $&off_na"
.endc
.end
