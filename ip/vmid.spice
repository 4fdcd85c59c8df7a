.subckt vmid VREFH VREFL VMID VBN PD VDD VSS

* DIVIDER
* matched, two 430 kOhm legs a side, 1.2 uA from the references; only the buffer's gate loads REF
XRH1 VREFH REF VSS sky130_fd_pr__res_high_po_0p35 L=429.2
XRH2 VREFH REF VSS sky130_fd_pr__res_high_po_0p35 L=429.2
XRL1 REF VREFL VSS sky130_fd_pr__res_high_po_0p35 L=429.2
XRL2 REF VREFL VSS sky130_fd_pr__res_high_po_0p35 L=429.2
XCR REF VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20

* BUFFER
* The channel draws a few hundred nA of common-mode charge from VMID, 18 mV through a 200 kOhm
* divider at tt, so VMID takes its current from VDD through a follower. The pair and its mirror are
* self-cascoded, because without them the follower's gate level left up to 4 mV of offset at the
* supply corners. XCX makes X the dominant pole, about 16 kHz, well below the follower's pole into
* the decoupling.
XT TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42  $ 150 nA
XM1 D1N REF TAIL VSS sky130_fd_pr__nfet_01v8 L=16 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XM1C D1 REF D1N VSS sky130_fd_pr__nfet_01v8 L=1 W=10 as=2.9 ad=2.9 ps=20.58 pd=20.58
XM2 XN VMID TAIL VSS sky130_fd_pr__nfet_01v8 L=16 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XM2C X VMID XN VSS sky130_fd_pr__nfet_01v8 L=1 W=10 as=2.9 ad=2.9 ps=20.58 pd=20.58
XM3 D1P D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=16 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XM3C D1 D1 D1P VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
XM4 XP D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=16 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XM4C X D1 XP VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=20 as=5.8 ad=5.8 ps=40.58 pd=40.58
XCX X VSS sky130_fd_pr__cap_mim_m3_1 W=85 L=85

* follower in its own p-well on VMID, and its 4.5 uA sink
XM5 VDD X VMID VMID sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 as=2.9 ad=2.9 ps=20.58 pd=20.58
XM6 VMID VBN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2.5 as=0.725 ad=0.725 ps=5.58 pd=5.58

* in power-down the follower is held off
XPD X PD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42

* 158 pF holds a 158 fC common-mode dump under 1 mV, half in each MIM layer
XC1 VMID VSS sky130_fd_pr__cap_mim_m3_1 W=198 L=198
XC2 VMID VSS sky130_fd_pr__cap_mim_m3_2 W=198 L=198
.ends vmid
