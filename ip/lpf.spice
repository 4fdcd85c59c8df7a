* SWITCHES

* While a switch is on, both its wells follow A, which removes the body effect that holds a
* rail-tied gate off at mid-rail in slow_cold. The NMOS needs a deep n-well. While it is off, the
* p-well sits on VSS and the n-well on VDD, so neither junction conducts for any level on A or B.
* The off devices sit outside the wells they pull, with their bodies on the rails, because inside
* such a well their own junction would conduct on the gate edge. A is placed on the stiffer side,
* so that the far side's junctions see the step across the switch only until the channel
* equalizes it. The n-well's on device has the standard threshold, because an LVT one leaked
* 0.34 uA from VDD into A at fast_hot while off.
.subckt lpf_wells PWELL NWELL A G GB VDD VSS
XNON PWELL G A PWELL sky130_fd_pr__nfet_01v8_lvt L=0.35 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42
XNOFF PWELL GB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPON NWELL GB A NWELL sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42
XPOFF NWELL G VDD VDD sky130_fd_pr__pfet_01v8 L=0.35 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends lpf_wells

* Slow n-well for the transfer switches. At the start of XF a part's plate steps by the output
* against the input, and with fast wells the B side was forward-biased by up to 0.26 V at
* fast_hot. A long on device brings the n-well to A only after the channel has brought B there.
* It is not longer, because the gate edge then pulls the n-well below the plate: at L = 4 at
* slow_cold, and at L = 3 by 0.26 V in overload at fast_hot. The NMOS has no switched well: a
* switched p-well, even through an on device of L = 4, rose 0.22 V above the plate in overload at
* fast_hot, so its body sits on VSS. Its channel then carries the lower half of the swing with
* the body effect, and the PMOS the upper half.
.subckt lpf_nwell_slow NWELL A G GB VDD
XPON NWELL GB A NWELL sky130_fd_pr__pfet_01v8 L=1 W=0.42 as=0.122 ad=0.122 ps=1.42 pd=1.42
XPOFF NWELL G VDD VDD sky130_fd_pr__pfet_01v8 L=0.35 W=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends lpf_nwell_slow

.subckt lpf_tg A B G GB VDD VSS
* 6 um for the output chopper, which sits in the OTA's loop
XN A G B PWELL sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 as=1.74 ad=1.74 ps=12.58 pd=12.58
XP A GB B NWELL sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6 as=1.74 ad=1.74 ps=12.58 pd=12.58
XW PWELL NWELL A G GB VDD VSS lpf_wells
.ends lpf_tg

* Input and VMID switches of the 7.3 pF parts, 6 ns of R C for both in series at slow_cold.
* Bottom-plate sampling keeps their channel charge out of the transferred sample.
.subckt lpf_tg_sample A B G GB VDD VSS
XN A G B PWELL sky130_fd_pr__nfet_01v8_lvt L=0.15 W=25 as=7.25 ad=7.25 ps=50.58 pd=50.58
XP A GB B NWELL sky130_fd_pr__pfet_01v8_lvt L=0.35 W=25 as=7.25 ad=7.25 ps=50.58 pd=50.58
XW PWELL NWELL A G GB VDD VSS lpf_wells
.ends lpf_tg_sample

* Transfer switches, 4 time constants of the flip within XF at slow_cold. A flip that is not
* complete leaves charge that the next sample overwrites, which moves the pole but not the DC gain.
.subckt lpf_tg_transfer A B G GB VDD VSS
XN A G B VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 as=1.45 ad=1.45 ps=10.58 pd=10.58
XP A GB B NWELL sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5 as=1.45 ad=1.45 ps=10.58 pd=10.58
XW NWELL A G GB VDD lpf_nwell_slow
.ends lpf_tg_transfer

* CMFB switches. Each connects a 0.24 pF share cap that sits up to 0.3 V from its new side in
* overload, and at 1 um the fast wells forward-biased the share cap's junctions by 0.24 V before
* the channel had equalized it.
.subckt lpf_tg_cmfb A B G GB VDD VSS
XN A G B PWELL sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XP A GB B NWELL sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XW PWELL NWELL A G GB VDD VSS lpf_wells
.ends lpf_tg_cmfb

* Choppers at the OTA gates, small charges only. Their wells stay on A, because B sits within
* millivolts of A while the switch is off, and the off devices of switched wells leaked tens of pA
* into the summing nodes, whose noise the LPF integrates.
.subckt lpf_tg_small A B G GB VDD VSS
XN A G B A sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XP A GB B A sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends lpf_tg_small

* OTA

.subckt lpf_ota INP INN OUTP OUTN CMC CH CHB VBN VBNC VBPC VBP VDD VSS

* input chopper
XI1 INP GP CH CHB VDD VSS lpf_tg_small
XI2 INN GN CH CHB VDD VSS lpf_tg_small
XI3 INP GN CHB CH VDD VSS lpf_tg_small
XI4 INN GP CHB CH VDD VSS lpf_tg_small
CwGP GP VSS 5f  $ wire estimate
CwGN GN VSS 5f  $ wire estimate

* input pair, gm/ID 20
XM1 FA GP TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=20.5 as=5.95 ad=5.95 ps=41.58 pd=41.58
XM2 FB GN TAIL VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=20.5 as=5.95 ad=5.95 ps=41.58 pd=41.58
XM0 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2 as=1.45 ad=2.9 ps=11.16 pd=21.16

* PMOS sources, 20 uA each
* Current sources use 5 um fingers like the bias replicas, because the kit's
* narrow-width shift moves the current density by 2x between 1 and 20 um.
XM3 FA VBP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=20 nf=4 as=2.9 ad=3.63 ps=21.74 pd=27.9
XM4 FB VBP VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=20 nf=4 as=2.9 ad=3.63 ps=21.74 pd=27.9

* cascodes, 10 uA per branch
XM5 OA VBPC FA VDD sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=2 as=1.45 ad=2.9 ps=11.16 pd=21.16
XM6 OB VBPC FB VDD sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=2 as=1.45 ad=2.9 ps=11.16 pd=21.16
XM7 OA VBNC SA VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 as=1.45 ad=1.45 ps=10.58 pd=10.58
XM8 OB VBNC SB VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 as=1.45 ad=1.45 ps=10.58 pd=10.58

* sinks, gate from the CMFB at about VBN
XM9 SA CMC VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=5 as=1.45 ad=1.45 ps=10.58 pd=10.58
XM10 SB CMC VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=5 as=1.45 ad=1.45 ps=10.58 pd=10.58

* Output chopper. With the input chopper it moves the offset and flicker noise
* of every core device to 500 kHz. Swapping the high-impedance outputs leaves
* the charge on C2 untouched, because the summing nodes float while the OTA
* holds.
XO1 OUTN OA CH CHB VDD VSS lpf_tg
XO2 OUTP OB CH CHB VDD VSS lpf_tg
XO3 OUTP OA CHB CH VDD VSS lpf_tg
XO4 OUTN OB CHB CH VDD VSS lpf_tg
CwOA OA VSS 5f  $ wire estimate
CwOB OB VSS 5f  $ wire estimate
CwOP OUTP VSS 10f  $ wire estimate
CwON OUTN VSS 10f  $ wire estimate
.ends lpf_ota

* CMFB

* Each share cap is charged to VMID - VBN outside SH and shared with the sense
* caps during SH, which follows S3, while the OTA only holds.
.subckt lpf_cmfb OUTP OUTN CMC VMID VBN SH SHB VDD VSS
XCP OUTP CMC sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCN OUTN CMC sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCSP SPT SPB sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XCSN SNT SNB sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XC1 VMID SPT SHB SH VDD VSS lpf_tg_cmfb
XC2 VBN SPB SHB SH VDD VSS lpf_tg_cmfb
XC3 VMID SNT SHB SH VDD VSS lpf_tg_cmfb
XC4 VBN SNB SHB SH VDD VSS lpf_tg_cmfb
XC5 OUTP SPT SH SHB VDD VSS lpf_tg_cmfb
XC6 CMC SPB SH SHB VDD VSS lpf_tg_cmfb
XC7 OUTN SNT SH SHB VDD VSS lpf_tg_cmfb
XC8 CMC SNB SH SHB VDD VSS lpf_tg_cmfb
CwCMC CMC VSS 5f  $ wire estimate
.ends lpf_cmfb

* SWITCHED-CAPACITOR NETWORK

* One side: three input parts and the integrating cap C2. During XF each held
* part is flipped across C2 (input plate to OUT, VMID plate to SUM), so the
* charge divides between C1 and C2 by their ratio. The division does not
* depend on how far the OTA has settled when XF ends, which a transfer into a
* virtual ground with a separate damping cap would need.
*
* Each part is sampled on its VMID plate. Its VMID switch opens on the early
* line (SkE) a few ns before the input switch, which leaves the VMID plate and
* its switch junctions an island whose charge no longer changes until XF. The
* input switch's channel charge then stays on the input plate and OUT.
.subckt lpf_side IN SUM OUT VMID S1 S1B S1E S1EB S2 S2B S2E S2EB S3 S3B S3E S3EB XF XFB VDD VSS

* input parts, 7.3 pF each; top plate (c0) on the island, met3 bottom plate on the input
XP1 B1 A1 sky130_fd_pr__cap_mim_m3_1 W=60.27 L=60.27
XP2 B2 A2 sky130_fd_pr__cap_mim_m3_1 W=60.27 L=60.27
XP3 B3 A3 sky130_fd_pr__cap_mim_m3_1 W=60.27 L=60.27
CbA1 A1 VSS 55f  $ met3 plate estimate
CbA2 A2 VSS 55f  $ met3 plate estimate
CbA3 A3 VSS 55f  $ met3 plate estimate
CwB1 B1 VSS 5f  $ wire estimate
CwB2 B2 VSS 5f  $ wire estimate
CwB3 B3 VSS 5f  $ wire estimate

* sampling
XS1T IN A1 S1 S1B VDD VSS lpf_tg_sample
XS1B VMID B1 S1E S1EB VDD VSS lpf_tg_sample
XS2T IN A2 S2 S2B VDD VSS lpf_tg_sample
XS2B VMID B2 S2E S2EB VDD VSS lpf_tg_sample
XS3T IN A3 S3 S3B VDD VSS lpf_tg_sample
XS3B VMID B3 S3E S3EB VDD VSS lpf_tg_sample

* flip
XX1T OUT A1 XF XFB VDD VSS lpf_tg_transfer
XX1B B1 SUM XF XFB VDD VSS lpf_tg_transfer
XX2T OUT A2 XF XFB VDD VSS lpf_tg_transfer
XX2B B2 SUM XF XFB VDD VSS lpf_tg_transfer
XX3T OUT A3 XF XFB VDD VSS lpf_tg_transfer
XX3B B3 SUM XF XFB VDD VSS lpf_tg_transfer

* C2 of 338 pF, stacked: met3 and met5 on OUT, the shared met4 plate on SUM
XI1 SUM OUT sky130_fd_pr__cap_mim_m3_1 W=290.42 L=290.42
XI2 OUT SUM sky130_fd_pr__cap_mim_m3_2 W=290.42 L=290.42
CbOUT OUT VSS 1.09p  $ met3 plate estimate
CwSUM SUM VSS 10f  $ wire estimate
.ends lpf_side

* The positive input charges the summing node of OUTP, which the OTA sees at
* its inverting input.
.subckt lpf_network INP INN SUMP SUMN OUTP OUTN VMID S1 S1B S1E S1EB S2 S2B S2E S2EB S3 S3B S3E S3EB
+ XF XFB VDD VSS
XP INP SUMP OUTP VMID S1 S1B S1E S1EB S2 S2B S2E S2EB S3 S3B S3E S3EB XF XFB VDD VSS lpf_side
XN INN SUMN OUTN VMID S1 S1B S1E S1EB S2 S2B S2E S2EB S3 S3B S3E S3EB XF XFB VDD VSS lpf_side
.ends lpf_network

* LOW-PASS

.subckt lpf INP INN OUTP OUTN VMID S1 S1B S1E S1EB S2 S2B S2E S2EB S3 S3B S3E S3EB XF XFB CH CHB
+ LCM LCMB VBN VBNC VBPC VBP VDD VSS
XNET INP INN SUMP SUMN OUTP OUTN VMID S1 S1B S1E S1EB S2 S2B S2E S2EB S3 S3B S3E S3EB XF XFB VDD VSS
+ lpf_network
XOTA SUMN SUMP OUTP OUTN CMC CH CHB VBN VBNC VBPC VBP VDD VSS lpf_ota
XCMFB OUTP OUTN CMC VMID VBN LCM LCMB VDD VSS lpf_cmfb
.ends lpf
