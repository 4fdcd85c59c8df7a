* RESET SWITCH
* The nfet well sits on A and the pfet well on B, so a node that only swings below B
* (the bridge node) keeps both junctions reversed.
.subckt ca_reset_tg A B G GB
XN A G B A sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XP A GB B B sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
.ends ca_reset_tg

* SWITCHED-WELL GATE
* For the outputs, which clip near the rails in overload, and the CMFB switches onto them. The
* wells follow A only while the gate is on and sit on the rails while it is off, so no junction
* conducts for any voltage on A or B. The NMOS sits in a deep n-well. The off devices sit outside
* the wells they pull, with their bodies on the rails, because inside such a well their own source
* on a gate line conducted by up to 0.63 V on the gate edge. The deep n-well under the p-well is the
* n-well's net, 7.5 fF apart in the extraction, so when the gate turns off the rising n-well lifts the
* p-well. With both off devices of minimum size the p-well rose 0.2 V above OUTN at fast_hot, so XPOFF
* is long, which slows the n-well, and XNOFF wider, which holds the p-well.
.subckt ca_switched_tg A B G GB VDD VSS
XN A G B PWELL sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XP A GB B NWELL sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* well switches
XNON PWELL G A PWELL sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42
XNOFF PWELL GB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPON NWELL GB A NWELL sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42
XPOFF NWELL G VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42
.ends ca_switched_tg

* FOLDED-CASCODE OTA
.subckt ca_ota INP INN OUTP OUTN CMC VBN VBNC VBPC VBP VDD VSS
* input pair, short LVT for a small gate load on INP
XM1 FOLDN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=9.84 nf=2 as=2.854 ad=1.427 ps=20.84 pd=10.42
XM2 FOLDP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=9.84 nf=2 as=2.854 ad=1.427 ps=20.84 pd=10.42

* tail, 135 uA, two L = 1 devices in series for four times the area against flicker at 1 MHz
* Its 9.6 um fingers carry about 4% more per um than the 5 um references on VBN, which the top
* sources' reference ratio takes up.
XM3 TAIL VBN TAILS VSS sky130_fd_pr__nfet_01v8 L=1 W=135 nf=14 as=22.37 ad=19.57 ps=158.9 pd=139.1
XM3S TAILS VBN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=135 nf=14 as=22.37 ad=19.57 ps=158.9 pd=139.1

* top sources, 67.5 + 25 uA, stacked like the tail
* 9.7 um fingers, the finger of the PMOS reference diode in bias
XM4 FOLDN VBP TOPN VDD sky130_fd_pr__pfet_01v8 L=1 W=185 nf=19 as=28.24 ad=28.24 ps=200.5 pd=200.5
XM4S TOPN VBP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=185 nf=19 as=28.24 ad=28.24 ps=200.5 pd=200.5
XM5 FOLDP VBP TOPP VDD sky130_fd_pr__pfet_01v8 L=1 W=185 nf=19 as=28.24 ad=28.24 ps=200.5 pd=200.5
XM5S TOPP VBP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=185 nf=19 as=28.24 ad=28.24 ps=200.5 pd=200.5

* cascodes
XM6 OUTN VBPC FOLDN VDD sky130_fd_pr__pfet_01v8 L=0.5 W=25 nf=4 as=5.438 ad=3.625 ps=39.24 pd=26.16
XM7 OUTP VBPC FOLDP VDD sky130_fd_pr__pfet_01v8 L=0.5 W=25 nf=4 as=5.438 ad=3.625 ps=39.24 pd=26.16
XM8 OUTN VBNC SINKN VSS sky130_fd_pr__nfet_01v8 L=0.5 W=12.5 nf=2 as=3.625 ad=1.813 ps=26.16 pd=13.08
XM9 OUTP VBNC SINKP VSS sky130_fd_pr__nfet_01v8 L=0.5 W=12.5 nf=2 as=3.625 ad=1.813 ps=26.16 pd=13.08

* bottom sources under common-mode control, 25 uA at CMC = VBN
XM10 SINKN CMC BOTN VSS sky130_fd_pr__nfet_01v8 L=1 W=25 nf=6 as=4.833 ad=3.625 ps=35.65 pd=26.74
XM10S BOTN CMC VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=25 nf=6 as=4.833 ad=3.625 ps=35.65 pd=26.74
XM11 SINKP CMC BOTP VSS sky130_fd_pr__nfet_01v8 L=1 W=25 nf=6 as=4.833 ad=3.625 ps=35.65 pd=26.74
XM11S BOTP CMC VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=25 nf=6 as=4.833 ad=3.625 ps=35.65 pd=26.74

* bias line decoupling, with the 10 pF in bias a 40 kHz pole against resistor noise at 1 MHz
XDN VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=120 nf=6 as=23.2 ad=17.4 ps=162.3 pd=121.7
XDP VDD VBP VDD VDD sky130_fd_pr__pfet_01v8 L=10 W=120 nf=6 as=23.2 ad=17.4 ps=162.3 pd=121.7
.ends ca_ota

* SWITCHED-CAPACITOR CMFB
* Sense caps hold OUT - CMC. During CM the refresh caps, charged to VMID - VBN during CMB,
* are shared onto them.
.subckt ca_cmfb OUTP OUTN CMC VMID VBN CM CMB PD VDD VSS
XCSP OUTP CMC sky130_fd_pr__cap_mim_m3_1 W=28 L=28
XCSN OUTN CMC sky130_fd_pr__cap_mim_m3_1 W=28 L=28
XCRP TOPP BOTP sky130_fd_pr__cap_mim_m3_1 W=14 L=14    ; a fifth of the sense cap per refresh, about 5 periods to settle
XCRN TOPN BOTN sky130_fd_pr__cap_mim_m3_1 W=14 L=14

XS1 TOPP OUTP CM CMB VDD VSS ca_switched_tg
XS2 TOPP VMID CMB CM ca_reset_tg
XS3 BOTP CMC CM CMB ca_reset_tg
XS4 BOTP VBN CMB CM ca_reset_tg
XS5 TOPN OUTN CM CMB VDD VSS ca_switched_tg
XS6 TOPN VMID CMB CM ca_reset_tg
XS7 BOTN CMC CM CMB ca_reset_tg
XS8 BOTN VBN CMB CM ca_reset_tg

* power-down clamp
* In power-down the bias lines sit at VSS and only the caps hold CMC, so the output reset pulls it
* about 0.6 V below ground through the sense caps. The clamp has minimum length to sink that
* charge within the 5 ns edge. Off, it leaks 0.22 nA at fast_hot and adds 3 fF, against 3.2 pF
* of sense caps refreshed once a period.
XPDC CMC PD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends ca_cmfb

* RAIL-BODY GATE
* For the static trim bits. An off gate carries up to 0.25 V between its plate and CRB or VMID,
* which a well on either terminal would forward-bias. 34 kOhm at worst at slow_cold.
.subckt ca_rail_tg A B G GB VDD VSS
XN A G B VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XP A GB B VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
.ends ca_rail_tg

* TRIM BIT
* Each unit bottom plate goes to CRB when the bit is set and to VMID when it is clear.
.subckt ca_trim_bit TRIM PLATE CRB VMID VDD VSS
XN TRIMB TRIM VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XP TRIMB TRIM VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XON PLATE CRB TRIM TRIMB VDD VSS ca_rail_tg
XOFF PLATE VMID TRIMB TRIM VDD VSS ca_rail_tg
.ends ca_trim_bit

* BRIDGE CAPACITORS
.subckt ca_unit A B
XC A B sky130_fd_pr__cap_mim_m3_1 W=2.5 L=2.5
.ends ca_unit

.subckt ca_units8 A B
XC1 A B sky130_fd_pr__cap_mim_m3_1 W=2.5 L=2.5
XC2 A B sky130_fd_pr__cap_mim_m3_1 W=2.5 L=2.5
XC3 A B sky130_fd_pr__cap_mim_m3_1 W=2.5 L=2.5
XC4 A B sky130_fd_pr__cap_mim_m3_1 W=2.5 L=2.5
XC5 A B sky130_fd_pr__cap_mim_m3_1 W=2.5 L=2.5
XC6 A B sky130_fd_pr__cap_mim_m3_1 W=2.5 L=2.5
XC7 A B sky130_fd_pr__cap_mim_m3_1 W=2.5 L=2.5
XC8 A B sky130_fd_pr__cap_mim_m3_1 W=2.5 L=2.5
.ends ca_units8

.subckt ca_shunt9 A B
XC1 A B sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC2 A B sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC3 A B sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC4 A B sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC5 A B sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC6 A B sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC7 A B sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC8 A B sky130_fd_pr__cap_mim_m3_1 W=1 L=1
XC9 A B sky130_fd_pr__cap_mim_m3_1 W=1 L=1
.ends ca_shunt9

* INPUT NETWORK
.subckt ca_network INP INN OUTP OUTN CRB VMID TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RST RSTB VDD VSS
* feedback, sized with the hold term for 25 mV/fF at tt
XCFP INP OUTN sky130_fd_pr__cap_mim_m3_1 W=2.98 L=2.98
XCFN INN OUTP sky130_fd_pr__cap_mim_m3_1 W=2.98 L=2.98

* hold on INN, 250 Cf
XCH INN VSS sky130_fd_pr__cap_mim_m3_1 W=49.3 L=49.3

* reference bridge, LSB 0.252 fF and fixed part 22.1 fF at tt with the drawn core's wiring
* Cr is the bridge's transfer from CRB to INP. The 1 um shunt plates carry more edge per
* femtofarad than the 2.5 um units and the coupling plate, so the plate-edge corner of the kit
* cancels in that transfer and Cr and its LSB follow the MIM density alone.
XCC BRIDGE INP sky130_fd_pr__cap_mim_m3_1 W=4.3 L=4.3
XFIX1 BRIDGE CRB ca_units8
XFIX2 BRIDGE CRB ca_units8
XFIX3 BRIDGE CRB ca_units8
XFIX4 BRIDGE CRB ca_units8
XFIX5 BRIDGE CRB ca_units8
XFIX6 BRIDGE CRB ca_units8
XFIX7 BRIDGE CRB ca_units8
XFIX8 BRIDGE CRB ca_units8
XFIX9 BRIDGE CRB ca_units8
XFIX10 BRIDGE CRB ca_units8
XFIXA BRIDGE CRB ca_unit
XFIXB BRIDGE CRB ca_unit
XFIXC BRIDGE CRB ca_unit
XFIXD BRIDGE CRB ca_unit
XFIXE BRIDGE CRB ca_unit
XFIXF BRIDGE CRB ca_unit
XSH1 BRIDGE VMID ca_shunt9
XSH2 BRIDGE VMID ca_shunt9
XSH3 BRIDGE VMID ca_shunt9
XSH4 BRIDGE VMID ca_shunt9
XSH5 BRIDGE VMID ca_shunt9
XSH6 BRIDGE VMID ca_shunt9
XSH7 BRIDGE VMID ca_shunt9
XSH8 BRIDGE VMID ca_shunt9
XSH9 BRIDGE VMID ca_shunt9
XSH10 BRIDGE VMID ca_shunt9
XSH11 BRIDGE VMID ca_shunt9
XSH12 BRIDGE VMID ca_shunt9
XSH13 BRIDGE VMID ca_shunt9
XSH14 BRIDGE VMID ca_shunt9
XSH15 BRIDGE VMID ca_shunt9
XSH16 BRIDGE VMID ca_shunt9
XSH17 BRIDGE VMID ca_shunt9
XSH18 BRIDGE VMID ca_shunt9

* trim bank, 2^n units on bit n
XU0 BRIDGE PLATE0 ca_unit
XU1A BRIDGE PLATE1 ca_unit
XU1B BRIDGE PLATE1 ca_unit
XU2A BRIDGE PLATE2 ca_unit
XU2B BRIDGE PLATE2 ca_unit
XU2C BRIDGE PLATE2 ca_unit
XU2D BRIDGE PLATE2 ca_unit
XU3 BRIDGE PLATE3 ca_units8
XU4A BRIDGE PLATE4 ca_units8
XU4B BRIDGE PLATE4 ca_units8
XB0 TRIM0 PLATE0 CRB VMID VDD VSS ca_trim_bit
XB1 TRIM1 PLATE1 CRB VMID VDD VSS ca_trim_bit
XB2 TRIM2 PLATE2 CRB VMID VDD VSS ca_trim_bit
XB3 TRIM3 PLATE3 CRB VMID VDD VSS ca_trim_bit
XB4 TRIM4 PLATE4 CRB VMID VDD VSS ca_trim_bit

* reset to VMID in h15
* The bridge is reset while CRB is high, so it only swings below VMID.
XRINP INP VMID RST RSTB ca_reset_tg
XRINN INN VMID RST RSTB ca_reset_tg
XROUTP OUTP VMID RST RSTB VDD VSS ca_switched_tg
XROUTN OUTN VMID RST RSTB VDD VSS ca_switched_tg
XRBR BRIDGE VMID RST RSTB ca_reset_tg
.ends ca_network

* CHARGE AMPLIFIER
.subckt ca_core INP INN OUTP OUTN CRB VMID TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RST RSTB CM CMB VBN VBNC VBPC VBP PD VDD VSS
XOTA INP INN OUTP OUTN CMC VBN VBNC VBPC VBP VDD VSS ca_ota
XCMFB OUTP OUTN CMC VMID VBN CM CMB PD VDD VSS ca_cmfb
XNET INP INN OUTP OUTN CRB VMID TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RST RSTB VDD VSS ca_network
.ends ca_core
