.subckt clkdrv_inv IN OUT VDD VSS
XMN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26
.ends

* load driver: 200 fF with edges under 2 ns at slow_cold
.subckt clkdrv_driver IN OUT VDD VSS
XMN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 as=0.87 ad=0.87 ps=6.58 pd=6.58
.ends

* turn-on delay, driven straight from the logic output
.subckt clkdrv_delay IN LATE VSS length=237
XR IN LATE VSS sky130_fd_pr__res_high_po_0p35 L={length}
XC LATE VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5
.ends

* ONB = NAND(IN, LATE), so IN turns the phase off at once through XMP1. The LATE pair is long
* to hold down the crowbar current while LATE ramps, and its ratio puts the switching point near
* VDD/2 so that the delay follows the supply.
.subckt clkdrv_gate IN LATE ONB VDD VSS
XMN1 ONB IN MID VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMN2 MID LATE VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMP1 ONB IN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 as=0.365 ad=0.365 ps=3.1 pd=3.1
XMP2 ONB LATE VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=1.26 as=0.365 ad=0.365 ps=3.1 pd=3.1
.ends

* NAND without the LATE pull-up. ONB floats high while LATE ramps, so no crowbar current flows
* and the switching point is the NMOS threshold.
.subckt clkdrv_gate3 IN LATE ONB VDD VSS
XMN1 ONB IN MID VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMN2 MID LATE VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMP ONB IN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.26 as=0.365 ad=0.365 ps=3.1 pd=3.1
.ends

* PB follows P through one more driver, so PB turns on last and turns off last
.subckt clkdrv_pair IN P PB VDD VSS length=237
XDELAY IN LATE VSS clkdrv_delay length={length}
XGATE IN LATE ONB VDD VSS clkdrv_gate
XP ONB P VDD VSS clkdrv_driver
XPB P PB VDD VSS clkdrv_driver
Cw1 P VSS 20f $ wire estimate
Cw2 PB VSS 20f $ wire estimate
.ends

* Q and QB cross together, for the CMFB switches, which are transmission gates in pairs on one phase
* and its inverse. A lag between the two lines leaves both gates of a pair half on at each edge,
* which ties the CMFB node to its reference while the outputs are away from VMID. The pass gate
* stands in for the inverter's delay, and the weak cross-coupled pair holds the crossings together.
.subckt clkdrv_complement IN Q QB VDD VSS
XINV IN A VDD VSS clkdrv_inv
XPASSN IN VDD B VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42
XPASSP IN VSS B VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.244 ad=0.244 ps=2.26 pd=2.26
XQ A Q VDD VSS clkdrv_driver
XQB B QB VDD VSS clkdrv_driver
XKN1 QB Q VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42
XKP1 QB Q VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42
XKN2 Q QB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42
XKP2 Q QB VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42
Cw1 Q VSS 20f $ wire estimate
Cw2 QB VSS 20f $ wire estimate
.ends

* Bottom-plate pair of one part phase. Both lines turn on together from the shared LATE.
* E opens the VMID-side switch at once, and P opens the input switch only when HOLD, a
* short RC copy of the logic phase, has fallen to the threshold of a low-skewed inverter.
* That threshold sits near the NMOS threshold, which is high where the RC is long
* (slow_cold) and low where it is short (fast_hot), so the lead stays within a few ns.
.subckt clkdrv_sample IN P PB E EB VDD VSS hold=57
XDELAY IN LATE VSS clkdrv_delay
XHOLD IN HOLD VSS clkdrv_delay length={hold}
XSKEWN HOLDB HOLD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XSKEWP HOLDB HOLD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42
XHOLDN HOLDB HELD VDD VSS clkdrv_inv
XGATEE IN LATE EONB VDD VSS clkdrv_gate
XE EONB E VDD VSS clkdrv_driver
XEB E EB VDD VSS clkdrv_driver
XGATEP HELD LATE PONB VDD VSS clkdrv_gate
XP PONB P VDD VSS clkdrv_driver
XPB P PB VDD VSS clkdrv_driver
Cw1 P VSS 20f $ wire estimate
Cw2 PB VSS 20f $ wire estimate
Cw3 E VSS 20f $ wire estimate
Cw4 EB VSS 20f $ wire estimate
.ends

* pad buffer, two inverters
.subckt clkdrv_pad PAD OUT VDD VSS
XIN PAD PADB VDD VSS clkdrv_inv
XOUT PADB OUT VDD VSS clkdrv_inv
.ends

.subckt clkdrv CLK8 PD CLKI PDI L_CAR L_RST L_PRE L_W1 L_W2 L_S1 L_S2 L_S3 L_XF L_CH
+ CAR CARB RST RSTB PRE PREB W1 W1B W2 W2B S1 S1B S1E S1EB S2 S2B S2E S2EB S3 S3B S3E S3EB
+ XF XFB CH CHB CM CMB LCM LCMB VDD VSS

* PADS
XCLK CLK8 CLKI VDD VSS clkdrv_pad
XPD PD PDI VDD VSS clkdrv_pad

* CARRIER
* CAR and CARB are two non-overlapping phases, not a complement, so each has its own delay.
* CARB also needs its own inverse of L_CAR, so it takes the three-device gate to save a device.
* Its longer delay covers the wider spread of the NMOS threshold.
XCARD L_CAR CAR_LATE VSS clkdrv_delay
XCARG L_CAR CAR_LATE CARONB VDD VSS clkdrv_gate
XCAR CARONB CAR VDD VSS clkdrv_driver
XCARN L_CAR L_CARB VDD VSS clkdrv_inv
XCARBD L_CARB CARB_LATE VSS clkdrv_delay length=355
XCARBG L_CARB CARB_LATE CARBONB VDD VSS clkdrv_gate3
XCARB CARBONB CARB VDD VSS clkdrv_driver
Cw1 CAR VSS 20f $ wire estimate
Cw2 CARB VSS 20f $ wire estimate

* SWITCH PHASES
XPRE L_PRE PRE PREB VDD VSS clkdrv_pair
XW1 L_W1 W1 W1B VDD VSS clkdrv_pair
XW2 L_W2 W2 W2B VDD VSS clkdrv_pair
XCH L_CH CH CHB VDD VSS clkdrv_pair

* PART RELEASES
XS1 L_S1 S1 S1B S1E S1EB VDD VSS clkdrv_sample
XS2 L_S2 S2 S2B S2E S2EB VDD VSS clkdrv_sample
XS3 L_S3 S3 S3B S3E S3EB VDD VSS clkdrv_sample

* XF and RST turn on at the edge that releases S3, after its late input switch.
XRST L_RST RST RSTB VDD VSS clkdrv_pair length=330
XXF L_XF XF XFB VDD VSS clkdrv_pair length=330

* CMFB PHASES
* The charge amplifier's CMFB refreshes with the reset, and the LPF's shares its caps with S3.
XCM RST CM CMB VDD VSS clkdrv_complement
XLCM S3 LCM LCMB VDD VSS clkdrv_complement
.ends
