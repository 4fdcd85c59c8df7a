* SWITCHES

* LVT gate with its bodies on the rails. It only ever charges a gate or a bias node, so
* even the weak overlap near mid-rail in slow_cold is fast enough.
.subckt precharge_tg A B G GB VDD VSS
XN A G B VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XP A GB B VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends precharge_tg

* QUIESCENT REPLICAS

* Each output device idles at a multiple of its diode replica's current, because its gate rests on the
* replica's gate voltage through the stage resistor. Both halves share the replicas, so their
* opposite differential currents cancel on these nodes.
.subckt precharge_bias VBPQ VBNQ VBN VBP VDD VSS
XPR VBPQ VBPQ VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=3 as=0.87 ad=0.87 ps=6.58 pd=6.58  $ XMP idles at 8 times its current
XPRS VBPQ VBN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XNR VBNQ VBNQ VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=3 as=0.87 ad=0.87 ps=6.58 pd=6.58  $ XMN idles at 4 times its current
XNRS VBNQ VBP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* 10 pF a node, so the stage nodes' wake charge moves the idle point by only a few mV
XCP1 VBPQ VDD sky130_fd_pr__cap_mim_m3_1 W=49.85 L=49.85
XCP2 VBPQ VDD sky130_fd_pr__cap_mim_m3_2 W=49.85 L=49.85
XCN1 VBNQ VSS sky130_fd_pr__cap_mim_m3_1 W=49.85 L=49.85
XCN2 VBNQ VSS sky130_fd_pr__cap_mim_m3_2 W=49.85 L=49.85
.ends precharge_bias

* ONE SIDE

.subckt precharge_half IN FB OUT PRE PREB VBN VBP VBPQ VBNQ VDD VSS

* Tails are cut at their sources, so the bias lines see no gate charge at the PRE edges
XTN SA PRE VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XTP SB PREB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 as=1.16 ad=2.32 ps=9.16 pd=17.16

* NMOS stage, drives the PMOS output
XA0 TA VBN SA VSS sky130_fd_pr__nfet_01v8 L=1 W=15 nf=3 as=2.9 ad=2.9 ps=21.16 pd=21.16  $ 30 uA, slews XP in a few ns
XA1 XP IN TA TA sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=2 as=1.16 ad=2.32 ps=9.16 pd=17.16
XA2 DA FB TA TA sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=2 as=1.16 ad=2.32 ps=9.16 pd=17.16
XA3 DA DA VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XA4 XP DA VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

* PMOS stage, drives the NMOS output
XB0 TB VBP SB VDD sky130_fd_pr__pfet_01v8 L=1 W=30 nf=6 as=4.35 ad=5.8 ps=32.9 pd=42.9  $ 30 uA, slews XN in a few ns
XB1 XN IN TB TB sky130_fd_pr__pfet_01v8_lvt L=0.5 W=16 nf=4 as=2.32 ad=2.9 ps=18.32 pd=22.9
XB2 DB FB TB TB sky130_fd_pr__pfet_01v8_lvt L=0.5 W=16 nf=4 as=2.32 ad=2.9 ps=18.32 pd=22.9
XB3 DB DB VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XB4 XN DB VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58

* Stage loads to the replicas, parked at the rails outside PRE. About 32 kOhm sets the loop gain
* that the hot corners need, and the gate poles still sit above the 35 MHz crossover with the
* 22 pF load, so no compensation is needed.
XRP XP RPE VSS sky130_fd_pr__res_high_po_0p35 L=30
XRN XN RNE VSS sky130_fd_pr__res_high_po_0p35 L=30
XSP VBPQ RPE PRE PREB VDD VSS precharge_tg
XSPOFF RPE PRE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42
XSN VBNQ RNE PRE PREB VDD VSS precharge_tg
XSNOFF RNE PREB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42

* class-AB output
* The LVT output PMOS leaks about 4 uA into the parts at fast_hot with its gate parked at VDD,
* and the charge amplifier has to carry that current through its windows. A header that is
* on in PRE only cuts the leak; the NMOS leaks three decades less and needs none.
XMH VSP PREB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=48 nf=8 as=8.7 ad=6.96 ps=62.9 pd=50.32  $ 70 Ohm in PRE at slow_cold
XMP OUT XP VSP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=24 nf=8 as=3.48 ad=3.92 ps=29.9 pd=33.82
XMN OUT XN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=12 nf=4 as=1.74 ad=2.18 ps=15.16 pd=19.08
CwXP XP VSS 5f  $ wire estimate
CwXN XN VSS 5f  $ wire estimate
.ends precharge_half

* BUFFER

.subckt precharge INP INN OUTP OUTN CAR CARB PRE PREB VBN VBP VMID VDD VSS

* input crossing
XIP1 INP GP CAR CARB VDD VSS precharge_tg
XIP2 INN GP CARB CAR VDD VSS precharge_tg
XIN1 INN GN CAR CARB VDD VSS precharge_tg
XIN2 INP GN CARB CAR VDD VSS precharge_tg
CwGP GP VSS 2f  $ wire estimate
CwGN GN VSS 2f  $ wire estimate

* The buffer shares the LPF's bias lines through its own filters, because its tails switch
* twice a period and their kicks must stay off the LPF OTA. Their 5 pF add half to the load of each
* line, a compromise between the kick on VBNF and VBPF and the wake of the LPF's bias.
XRN VBN VBNF VSS sky130_fd_pr__res_high_po W=0.35 L=214.6
XRP VBP VBPF VSS sky130_fd_pr__res_high_po W=0.35 L=214.6
XCN VBNF VSS sky130_fd_pr__cap_mim_m3_1 W=49.85 L=49.85
XCP VBPF VDD sky130_fd_pr__cap_mim_m3_1 W=49.85 L=49.85

XBIAS VBPQ VBNQ VBNF VBPF VDD VSS precharge_bias
XHP GP OUTP OUTP PRE PREB VBNF VBPF VBPQ VBNQ VDD VSS precharge_half
XHN GN OUTN OUTN PRE PREB VBNF VBPF VBPQ VBNQ VDD VSS precharge_half
CwOP OUTP VSS 10f  $ wire estimate
CwON OUTN VSS 10f  $ wire estimate
.ends precharge
