* ldo_top: the nowell-rail 1.2 V LDO macro
.subckt ldo_top VIN VSS VOUT VREF CLK EN PGOOD
* sequencer
Xlogic VIN VSS EN CLK CMP BIAS_EN PRE LOOP_EN SC_RUN CMP_EN PGOOD ldo_logic

* bias and clock phases
Xbias VIN VSS BIAS_EN VBN VBP ldo_bias
Xclk VIN VSS CLK SC_RUN PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB ldo_clkgen

* regulation loop
Xota VIN VSS VREF VFB OTA_OUT VOUT VBN VBP PRE ldo_ota
Xsc VIN VSS VOUT VFB VREF PRE PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB ldo_scnet
Xbuf VIN VSS OTA_OUT PG LOOP_EN VBN VBP PG ldo_buf
Xpass VIN PG VOUT ldo_pass

* power-good comparator
Xpg VIN VSS VOUT VREF CLK CMP_EN CMP ldo_pgcmp

* wire loads
Cw_vbn VBN VSS 50f
Cw_vbp VBP VIN 50f
Cw_ota OTA_OUT VSS 20f
Cw_vfb VFB VSS 5f
Cw_clk CLK VSS 30f
Cw_vref VREF VSS 50f
.ends
