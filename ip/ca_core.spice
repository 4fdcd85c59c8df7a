* RESET SWITCH
* The nfet well sits on A and the pfet well on B, so a node that only swings below B
* (the bridge node) keeps both junctions reversed.
.subckt ca_reset_tg A B G GB
XN A G B A sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XP A GB B B sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
.ends ca_reset_tg

* FOLDED-CASCODE OTA
.subckt ca_ota INP INN OUTP OUTN CMC VBN VBNC VBPC VBP VDD VSS
* input pair, gm/ID 18 for the lowest charge noise with Cgs counted
XM1 FOLDN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=27 nf=6 as=5.22 ad=3.915 ps=38.32 pd=28.74
XM2 FOLDP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=27 nf=6 as=5.22 ad=3.915 ps=38.32 pd=28.74
* Current-source fingers are 4 to 5 um like the bias references, because the model's width
* bins and finger terms move the current by several percent at equal gate voltage.
XM3 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=67.5 nf=14 as=11.19 ad=9.787 ps=81.78 pd=71.56    ; 135 uA

* top sources, 67.5 + 25 uA
XM4 FOLDN VBP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=92.5 nf=19 as=14.12 ad=14.12 ps=103.2 pd=103.2
XM5 FOLDP VBP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=92.5 nf=19 as=14.12 ad=14.12 ps=103.2 pd=103.2

* cascodes
XM6 OUTN VBPC FOLDN VDD sky130_fd_pr__pfet_01v8 L=0.5 W=25 nf=4 as=5.438 ad=3.625 ps=39.24 pd=26.16
XM7 OUTP VBPC FOLDP VDD sky130_fd_pr__pfet_01v8 L=0.5 W=25 nf=4 as=5.438 ad=3.625 ps=39.24 pd=26.16
XM8 OUTN VBNC SINKN VSS sky130_fd_pr__nfet_01v8 L=0.5 W=12.5 nf=2 as=3.625 ad=1.813 ps=26.16 pd=13.08
XM9 OUTP VBNC SINKP VSS sky130_fd_pr__nfet_01v8 L=0.5 W=12.5 nf=2 as=3.625 ad=1.813 ps=26.16 pd=13.08

* bottom sources under common-mode control, 25 uA at CMC = VBN
XM10 SINKN CMC VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=12.5 nf=3 as=2.417 ad=2.417 ps=17.83 pd=17.83
XM11 SINKP CMC VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=12.5 nf=3 as=2.417 ad=2.417 ps=17.83 pd=17.83

CwOUTP OUTP VSS 5f    ; wire estimate
CwOUTN OUTN VSS 5f    ; wire estimate
.ends ca_ota

* SWITCHED-CAPACITOR CMFB
* Sense caps hold OUT - CMC. During CM the refresh caps, charged to VMID - VBN during CMB,
* are shared onto them.
.subckt ca_cmfb OUTP OUTN CMC VMID VBN CM CMB VSS
XCSP OUTP CMC sky130_fd_pr__cap_mim_m3_1 W=7 L=7
XCSN OUTN CMC sky130_fd_pr__cap_mim_m3_1 W=7 L=7
XCRP TOPP BOTP sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCRN TOPN BOTN sky130_fd_pr__cap_mim_m3_1 W=4 L=4

XS1 TOPP OUTP CM CMB ca_reset_tg
XS2 TOPP VMID CMB CM ca_reset_tg
XS3 BOTP CMC CM CMB ca_reset_tg
XS4 BOTP VBN CMB CM ca_reset_tg
XS5 TOPN OUTN CM CMB ca_reset_tg
XS6 TOPN VMID CMB CM ca_reset_tg
XS7 BOTN CMC CM CMB ca_reset_tg
XS8 BOTN VBN CMB CM ca_reset_tg

CwCMC CMC VSS 2f    ; wire estimate
.ends ca_cmfb

* TRIM BIT
* Each unit bottom plate goes to CRB when the bit is set and to VMID when it is clear.
.subckt ca_trim_bit TRIM PLATE CRB VMID VDD VSS
XN TRIMB TRIM VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XP TRIMB TRIM VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XON PLATE CRB TRIM TRIMB ca_reset_tg
XOFF PLATE VMID TRIMB TRIM ca_reset_tg
.ends ca_trim_bit

* INPUT NETWORK
.subckt ca_network INP INN OUTP OUTN CRB VMID TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RST RSTB VDD VSS
* feedback, sized with the hold term for 25 mV/fF at tt
XCFP INP OUTN sky130_fd_pr__cap_mim_m3_1 W=2.98 L=2.98
XCFN INN OUTP sky130_fd_pr__cap_mim_m3_1 W=2.98 L=2.98

* hold on INN, 250 Cf
XCH INN VSS sky130_fd_pr__cap_mim_m3_1 W=49.3 L=49.3

* fixed reference, centred for equal residuals at both cap corners
XCR CRB INP sky130_fd_pr__cap_mim_m3_1 W=3.185 L=3.185

* trim bridge, LSB 0.258 fF at tt
XCC BRIDGE INP sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCX BRIDGE VMID sky130_fd_pr__cap_mim_m3_1 W=4.05 L=4.05
XU0 BRIDGE PLATE0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XU1A BRIDGE PLATE1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XU1B BRIDGE PLATE1 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XU2A BRIDGE PLATE2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XU2B BRIDGE PLATE2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XU2C BRIDGE PLATE2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XU2D BRIDGE PLATE2 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XU3A BRIDGE PLATE3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XU3B BRIDGE PLATE3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XU3C BRIDGE PLATE3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XU3D BRIDGE PLATE3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XU3E BRIDGE PLATE3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XU3F BRIDGE PLATE3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XU3G BRIDGE PLATE3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XU3H BRIDGE PLATE3 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XU4A BRIDGE PLATE4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XU4B BRIDGE PLATE4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XU4C BRIDGE PLATE4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XU4D BRIDGE PLATE4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XU4E BRIDGE PLATE4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XU4F BRIDGE PLATE4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XU4G BRIDGE PLATE4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XU4H BRIDGE PLATE4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XU4I BRIDGE PLATE4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XU4J BRIDGE PLATE4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XU4K BRIDGE PLATE4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XU4L BRIDGE PLATE4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XU4M BRIDGE PLATE4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XU4N BRIDGE PLATE4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XU4O BRIDGE PLATE4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XU4P BRIDGE PLATE4 sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XB0 TRIM0 PLATE0 CRB VMID VDD VSS ca_trim_bit
XB1 TRIM1 PLATE1 CRB VMID VDD VSS ca_trim_bit
XB2 TRIM2 PLATE2 CRB VMID VDD VSS ca_trim_bit
XB3 TRIM3 PLATE3 CRB VMID VDD VSS ca_trim_bit
XB4 TRIM4 PLATE4 CRB VMID VDD VSS ca_trim_bit

* reset to VMID in h15
* The bridge is reset while CRB is high, so it only swings below VMID.
XRINP INP VMID RST RSTB ca_reset_tg
XRINN INN VMID RST RSTB ca_reset_tg
XROUTP OUTP VMID RST RSTB ca_reset_tg
XROUTN OUTN VMID RST RSTB ca_reset_tg
XRBR BRIDGE VMID RST RSTB ca_reset_tg

CwINP INP VSS 3f          ; wire estimate
CwINN INN VSS 2f          ; wire estimate
CwBRIDGE BRIDGE VSS 2f    ; wire estimate
.ends ca_network

* CHARGE AMPLIFIER
.subckt ca_core INP INN OUTP OUTN CRB VMID TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RST RSTB CM CMB VBN VBNC VBPC VBP VDD VSS
XOTA INP INN OUTP OUTN CMC VBN VBNC VBPC VBP VDD VSS ca_ota
XCMFB OUTP OUTN CMC VMID VBN CM CMB VSS ca_cmfb
XNET INP INN OUTP OUTN CRB VMID TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RST RSTB VDD VSS ca_network
.ends ca_core
