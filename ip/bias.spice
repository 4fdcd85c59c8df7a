.subckt bias IBIAS PD VBN_CA VBNC_CA VBPC_CA VBP_CA VBN_LP VBNC_LP VBPC_LP VBP_LP VDD VSS
* POWER-DOWN
XPDN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPDP PDB PD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XOFF1 IBIAS PD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XOFF2 NCASC PD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XOFF3 PREF PDB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XOFF4 PCASC PDB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XOFF5 PREF_CA PDB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* NFET REFERENCE
* IBIAS itself is the VBN node (wide-swing cascode), 10 uA at 2 uA/um
XN1 NSRC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=5 as=1.45 ad=1.45 ps=10.58 pd=10.58
XN1C IBIAS NCASC NSRC VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 as=1.45 ad=1.45 ps=10.58 pd=10.58

* NFET CASCODE GATE
* 3 uA into a cascode replica over a triode device that stands for the held drain. The current
* slews the cascode filter capacitors at wake-up; three fingers of the 1 uA cell keep its voltage.
XN2S NCASC PREF VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=3 nf=3 as=0.58 ad=0.58 ps=5.16 pd=5.16
XN2 NCASC NCASC NTRI VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1.5 nf=3 as=0.29 ad=0.29 ps=3.16 pd=3.16
XN2T NTRI NCASC VSS VSS sky130_fd_pr__nfet_01v8 L=3 W=1.5 nf=3 as=0.29 ad=0.29 ps=3.16 pd=3.16

* PFET REFERENCE
* The sink cascode is an LVT device on VBN rather than on NCASC, so the loop through NCASC
* cannot hold itself off at start-up. Its source then sits near the reference's drain level.
XP1S PSINK IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=5 as=1.45 ad=1.45 ps=10.58 pd=10.58
XP1SC PREF IBIAS PSINK VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=20 nf=4 as=4.35 ad=2.9 ps=31.74 pd=21.16
XP1C PREF PCASC PSRC VDD sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=2 as=2.9 ad=1.45 ps=21.16 pd=10.58
XP1 PSRC PREF VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=10 nf=2 as=2.9 ad=1.45 ps=21.16 pd=10.58

* PFET CASCODE GATE
XP2S PCASC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1.5 nf=3 as=0.29 ad=0.29 ps=3.16 pd=3.16
XP2 PCASC PCASC PTRI VDD sky130_fd_pr__pfet_01v8 L=0.5 W=3 nf=3 as=0.58 ad=0.58 ps=5.16 pd=5.16
XP2T PTRI PCASC VDD VDD sky130_fd_pr__pfet_01v8 L=4.4 W=1.5 nf=3 as=0.29 ad=0.29 ps=3.16 pd=3.16

* CHARGE AMPLIFIER REFERENCE
* The amplifier's lines follow a diode whose current rises with temperature, so that the input
* pair's gm, and with it the settling before PRE ends, moves less from -40 to 105 C. The resistor
* across the diode takes VGS/R, which falls when hot, from a fixed current. R is set for the old
* currents at tt and 27 C. The diodes are stacks of the L = 1 units of the amplifier's sources,
* because a single long diode did not track them over temperature. The resistor takes most of XCAS's
* current, so the diode's 2.2 uA at tt falls to 1.3 uA at fast process and -40 C, where the amplifier
* otherwise settles better than when hot. The diode keeps 2.2 uA rather than 2.3, because the tail's
* 9.6 um fingers carry about 4% more per um than the 5 um diodes.
XCAS CAQ PREF VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=9.3 as=2.697 ad=2.697 ps=19.18 pd=19.18    $ 8.1 uA at tt
XCASC NREF_CA PCASC CAQ VDD sky130_fd_pr__pfet_01v8 L=0.5 W=5 as=1.45 ad=1.45 ps=10.58 pd=10.58
XRSH NREF_CA VSS VSS sky130_fd_pr__res_high_po W=0.35 L=118    $ 5.9 uA at tt
XCANC NREF_CA NCASC CAN1 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 as=1.45 ad=1.45 ps=10.58 pd=10.58
XCAN1 CAN1 NREF_CA CAN2 VSS sky130_fd_pr__nfet_01v8 L=1 W=5 as=1.45 ad=1.45 ps=10.58 pd=10.58
XCAN2 CAN2 NREF_CA CAN3 VSS sky130_fd_pr__nfet_01v8 L=1 W=5 as=1.45 ad=1.45 ps=10.58 pd=10.58
XCAN3 CAN3 NREF_CA CAN4 VSS sky130_fd_pr__nfet_01v8 L=1 W=5 as=1.45 ad=1.45 ps=10.58 pd=10.58
XCAN4 CAN4 NREF_CA VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=5 as=1.45 ad=1.45 ps=10.58 pd=10.58

* copy into the PFET diode
XCAMC PREF_CA NCASC CAM1 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 as=1.45 ad=1.45 ps=10.58 pd=10.58
XCAM1 CAM1 NREF_CA CAM2 VSS sky130_fd_pr__nfet_01v8 L=1 W=5 as=1.45 ad=1.45 ps=10.58 pd=10.58
XCAM2 CAM2 NREF_CA CAM3 VSS sky130_fd_pr__nfet_01v8 L=1 W=5 as=1.45 ad=1.45 ps=10.58 pd=10.58
XCAM3 CAM3 NREF_CA CAM4 VSS sky130_fd_pr__nfet_01v8 L=1 W=5 as=1.45 ad=1.45 ps=10.58 pd=10.58
XCAM4 CAM4 NREF_CA VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=5 as=1.45 ad=1.45 ps=10.58 pd=10.58
XCAPC PREF_CA PCASC CAP1 VDD sky130_fd_pr__pfet_01v8 L=0.5 W=5 as=1.45 ad=1.45 ps=10.58 pd=10.58
* The PMOS diode has the 9.7 um finger of the amplifier's top sources. Four in series give the
* ratio of 38 that also carries the tail's 4% above its 5 um references.
XCAP1 CAP1 PREF_CA CAP2 VDD sky130_fd_pr__pfet_01v8 L=1 W=9.735 as=2.823 ad=2.823 ps=20.05 pd=20.05
XCAP2 CAP2 PREF_CA CAP3 VDD sky130_fd_pr__pfet_01v8 L=1 W=9.735 as=2.823 ad=2.823 ps=20.05 pd=20.05
XCAP3 CAP3 PREF_CA CAP4 VDD sky130_fd_pr__pfet_01v8 L=1 W=9.735 as=2.823 ad=2.823 ps=20.05 pd=20.05
XCAP4 CAP4 PREF_CA VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=9.735 as=2.823 ad=2.823 ps=20.05 pd=20.05

* DISTRIBUTION
* Each OTA gets its own RC-filtered copy, so switching kicks on one bias line stay away from the other OTA.
* The 80 kHz pole keeps the reference devices' noise at 1 MHz, which the demodulator folds to DC, off the OTAs.
XRN1 NREF_CA VBN_CA VSS sky130_fd_pr__res_high_po W=0.35 L=214.6
XRN2 IBIAS VBN_LP VSS sky130_fd_pr__res_high_po W=0.35 L=214.6
XRN3 NCASC VBNC_CA VSS sky130_fd_pr__res_high_po W=0.35 L=214.6
XRN4 NCASC VBNC_LP VSS sky130_fd_pr__res_high_po W=0.35 L=214.6
XRP1 PREF_CA VBP_CA VSS sky130_fd_pr__res_high_po W=0.35 L=214.6
XRP2 PREF VBP_LP VSS sky130_fd_pr__res_high_po W=0.35 L=214.6
XRP3 PCASC VBPC_CA VSS sky130_fd_pr__res_high_po W=0.35 L=214.6
XRP4 PCASC VBPC_LP VSS sky130_fd_pr__res_high_po W=0.35 L=214.6
XCN1 VBN_CA VSS sky130_fd_pr__cap_mim_m3_1 W=70.6 L=70.6
XCN2 VBN_LP VSS sky130_fd_pr__cap_mim_m3_1 W=70.6 L=70.6
* A cascode gate moves its drain current little, so its lines get a quarter of the capacitance and
* settle within a few microseconds of PD.
XCN3 VBNC_CA VSS sky130_fd_pr__cap_mim_m3_1 W=35.3 L=35.3
XCN4 VBNC_LP VSS sky130_fd_pr__cap_mim_m3_1 W=35.3 L=35.3
XCP1 VBP_CA VDD sky130_fd_pr__cap_mim_m3_1 W=70.6 L=70.6
XCP2 VBP_LP VDD sky130_fd_pr__cap_mim_m3_1 W=70.6 L=70.6
XCP3 VBPC_CA VDD sky130_fd_pr__cap_mim_m3_1 W=35.3 L=35.3
XCP4 VBPC_LP VDD sky130_fd_pr__cap_mim_m3_1 W=35.3 L=35.3
.ends bias
