* While the gate is on, both wells follow A, which removes the body effect that holds a
* rail-tied gate near 1 kohm at mid-rail in slow_cold. While it is off, the p-well sits on VSS
* and the n-well on VDD, so every junction stays reversed for any voltage on A or B. The NMOS
* sits in a deep n-well. The off devices sit outside the wells they pull, with their bodies on
* the rails, because inside such a well their own junction would conduct on the gate edge. XPON
* has the standard threshold, because an LVT one leaked 0.34 uA from VDD into A at fast_hot.
.subckt demod_tg A B G GB VDD VSS
* Ron under 600 ohm at slow_cold over 0.6 to 1.2 V
XN A G B PWELL sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 as=3.48 ad=3.48 ps=24.58 pd=24.58
XP A GB B NWELL sky130_fd_pr__pfet_01v8_lvt L=0.35 W=24 as=6.96 ad=6.96 ps=48.58 pd=48.58

* well switches; the off pair is wider so that the wells keep up with the gate edges
XNON PWELL G A PWELL sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42
XNOFF PWELL GB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPON NWELL GB A NWELL sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42
XPOFF NWELL G VDD VDD sky130_fd_pr__pfet_01v8 L=0.35 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends demod_tg

.subckt demod INP INN OUTP OUTN W1 W1B W2 W2B VDD VSS

* STRAIGHT IN W1
XS1 INP OUTP W1 W1B VDD VSS demod_tg
XS2 INN OUTN W1 W1B VDD VSS demod_tg

* CROSSED IN W2
XC1 INP OUTN W2 W2B VDD VSS demod_tg
XC2 INN OUTP W2 W2B VDD VSS demod_tg

Cw1 OUTP VSS 20f $ wire estimate
Cw2 OUTN VSS 20f $ wire estimate
.ends demod
