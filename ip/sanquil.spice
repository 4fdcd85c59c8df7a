* CHANNEL TOP LEVEL
* The logic runs in d_cosim. Its bridges are the only non-transistor parts, and they stand for
* the routed standard cells between CLKI/PDI and the L_* driver inputs.
.subckt sanquil VDD VSS VREFH VREFL IBIAS CLK8 PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 PLATE SENSE OUTP OUTN

* REFERENCES AND BIAS
Xvmid VREFH VREFL VMID VBP_LP PDI VDD VSS vmid
Xbias IBIAS PDI VBN_CA VBNC_CA VBPC_CA VBP_CA VBN_LP VBNC_LP VBPC_LP VBP_LP VDD VSS bias

* CLOCK GENERATOR AND DRIVERS
Xclkdrv CLK8 PD CLKI PDI L_CAR L_RST L_PRE L_W1 L_W2 L_S1 L_S2 L_S3 L_XF L_CH
+ CAR CARB RST RSTB PRE PREB W1 W1B W2 W2B S1 S1B S1E S1EB S2 S2B S2E S2EB S3 S3B S3E S3EB
+ XF XFB CH CHB CM CMB LCM LCMB VDD VSS clkdrv
Abridge_in [CLKI PDI] [clki_d pdi_d] sanquil_bridge_in
Aclkgen [clki_d pdi_d] [car_d rst_d pre_d w1_d w2_d s1_d s2_d s3_d xf_d ch_d] sanquil_clkgen
Abridge_out [car_d rst_d pre_d w1_d w2_d s1_d s2_d s3_d xf_d ch_d]
+ [L_CAR L_RST L_PRE L_W1 L_W2 L_S1 L_S2 L_S3 L_XF L_CH] sanquil_bridge_out
.model sanquil_bridge_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})
.model sanquil_clkgen d_cosim simulation="$ROOT/build/clkgen/clkgen.so"
.model sanquil_bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

* SIGNAL PATH
Xcarrier CAR CARB VREFH VREFL PLATE CRB VDD VSS carrier

* The CA's CMFB refreshes in the reset only, because a refresh between W1 and W2 turns its
* kick into a differential error through the held INN.
Xca SENSE INN CA_OUTP CA_OUTN CRB VMID TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RST RSTB CM CMB
+ VBN_CA VBNC_CA VBPC_CA VBP_CA PDI VDD VSS ca_core
Xdemod CA_OUTP CA_OUTN LP_INP LP_INN W1 W1B W2 W2B VDD VSS demod
Xprecharge CA_OUTP CA_OUTN LP_INP LP_INN CAR CARB PRE PREB VBN_LP VBP_LP VMID VDD VSS precharge
Xlpf LP_INP LP_INN OUTP OUTN VMID S1 S1B S1E S1EB S2 S2B S2E S2EB S3 S3B S3E S3EB XF XFB CH CHB
+ LCM LCMB VBN_LP VBNC_LP VBPC_LP VBP_LP VDD VSS lpf

* WIRE ESTIMATES
CwSENSE SENSE VSS 5f
CwCA_OUTP CA_OUTP VSS 20f
CwCA_OUTN CA_OUTN VSS 20f
CwLP_INP LP_INP VSS 20f
CwLP_INN LP_INN VSS 20f
CwCRB CRB VSS 10f
CwPLATE PLATE VSS 10f
.ends sanquil
