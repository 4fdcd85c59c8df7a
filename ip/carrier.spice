.subckt carrier CAR CARB VREFH VREFL PLATE CRB VDD VSS

* LOCAL INVERSES FOR THE PMOS GATES
XNC CARN CAR VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42
XPC CARN CAR VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26
XNCB CARBN CARB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42
XPCB CARBN CARB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26

* Each switch passes one fixed reference, so a single device with its body on the rail is
* enough. LVT is needed at slow_cold, where the NMOS at VREFL keeps only 0.17 V of overdrive
* above its body-affected threshold. CRB uses the plate's sizes.

* PLATE HIGH, CRB LOW WHILE CAR
* 1 pF of plate pad settles to 0.1% in under 15 ns at slow_cold
XPH1 PLATE CARN VREFH VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6 as=1.74 ad=1.74 ps=12.58 pd=12.58
XNL2 CRB CAR VREFL VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58

* PLATE LOW, CRB HIGH WHILE CARB
XNL1 PLATE CARB VREFL VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XPH2 CRB CARBN VREFH VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6 as=1.74 ad=1.74 ps=12.58 pd=12.58

Cw1 PLATE VSS 20f $ wire estimate
Cw2 CRB VSS 20f $ wire estimate
.ends carrier
