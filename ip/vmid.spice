.subckt vmid VREFH VREFL VMID VBP PD VDD VSS

* DIVIDER
* matched, two 430 kOhm legs a side, 1.2 uA from the references
* The 20 pF puts REF's pole near 75 kHz, below the carrier, against the divider's and the
* replicas' noise.
XRH1 VREFH REF VSS sky130_fd_pr__res_high_po_0p35 L=429.2
XRH2 VREFH REF VSS sky130_fd_pr__res_high_po_0p35 L=429.2
XRL1 REF VREFL VSS sky130_fd_pr__res_high_po_0p35 L=429.2
XRL2 REF VREFL VSS sky130_fd_pr__res_high_po_0p35 L=429.2
XCR REF VSS sky130_fd_pr__cap_mim_m3_1 W=100 L=100

* REPLICAS
* After a start, the LPF's summing nodes and C2 find their common mode through the parts, which
* draw or return tens of microamperes at VMID, so VMID comes from a push-pull follower. Its gates
* sit one replica VGS above and below REF, from two diodes in series that carry a tenth of the
* followers' idle current, so VMID follows REF within the VGS mismatch, and the gates are up
* within nanoseconds of the bias line. REF takes only the difference of the source and the sink,
* about 4 mV per 40 nA, so the sink mirrors a copy of the source rather than an NMOS bias line.
XRP XN VBP VDD VDD sky130_fd_pr__pfet_01v8 L=6 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ 0.17 uA
XRN XN XN REF REF sky130_fd_pr__nfet_01v8_lvt L=1 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XRPD XP XP REF REF sky130_fd_pr__pfet_01v8_lvt L=1 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XRS XP SINK VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XSP SINK VBP VDD VDD sky130_fd_pr__pfet_01v8 L=6 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42
XSD SINK SINK VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58

* FOLLOWERS
* ten fingers of each diode, each in a well of its own on VMID; 1.7 uA idle
XMN VDD XN VMID VMID sky130_fd_pr__nfet_01v8_lvt L=1 W=10 nf=10 as=1.74 ad=1.45 ps=15.48 pd=12.9
XMP VSS XP VMID VMID sky130_fd_pr__pfet_01v8_lvt L=1 W=20 nf=10 as=3.48 ad=2.9 ps=27.48 pd=22.9

* POWER-DOWN
* Both gates and VMID rest on REF, so the followers are off and VMID waits at its level.
XPDI PD PDB VDD VSS vmid_inv
XPDN XN PD PDB REF VDD VSS vmid_switch
XPDP XP PD PDB REF VDD VSS vmid_switch
XPDM VMID PD PDB REF VDD VSS vmid_switch

* 158 pF holds a 158 fC common-mode dump under 1 mV, half in each MIM layer
XC1 VMID VSS sky130_fd_pr__cap_mim_m3_1 W=198 L=198
XC2 VMID VSS sky130_fd_pr__cap_mim_m3_2 W=198 L=198
.ends vmid

.subckt vmid_inv IN OUT VDD VSS
XMN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26
.ends vmid_inv

* bodies on the rails, so no junction conducts for any level on A or B
.subckt vmid_switch A G GB B VDD VSS
XN A G B VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XP A GB B VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
.ends vmid_switch
