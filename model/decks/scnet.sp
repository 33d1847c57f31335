* model_scnet: the SC divider's staircase, once with VFB held at VREF and once with VOUT held
* Copy "follow": a bench amplifier drives VOUT so that VFB stays at VREF, so VOUT at the end of each
* phase 1 is the staircase of the target itself. Copy "fixed": VOUT is held at 1.0 V and VFB decays toward
* half of it, by the share of its charge that a transfer keeps when VOUT does not follow. The two ratios
* differ because VFB also carries the amplifier's input device. Each copy has the macro's own clock
* generator; CLK, PRE and SC_RUN come through kit inverters.
Vin vin 0 {vdd}
Vref vref_src 0 {vref}

* CLK at 1 MHz, rising at k + 0.5 us; PRE falls and SC_RUN rises at 2.5 us, as RUN does in the macro
Vclk clk_n 0 PWL(0 {vdd} 1n {vdd} 0.5u {vdd} 0.501u 0 1u 0 1.001u {vdd}) r=1n
Vrun run_n 0 PWL(0 {vdd} 2.5u {vdd} 2.501u 0)
Xclk clk_n 0 0 vin vin clk sky130_fd_sc_hd__inv_2
Xrun run_n 0 0 vin vin sc_run sky130_fd_sc_hd__inv_2
Xpre sc_run 0 0 vin vin pre sky130_fd_sc_hd__inv_2

* one copy: VREF through 10 kohm, phases, the divider, and VFB's next stage (the error amplifier's
* input device, its channel at VIN)
.subckt copy VIN VREF_SRC CLK SC_RUN PRE VOUT VFB PH1 VREF
Rref VREF_SRC VREF 10k
Cw_vref VREF 0 50f
Xphases VIN 0 CLK SC_RUN PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB ldo_clkgen
Xdut VIN 0 VOUT VFB VREF PRE PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB ldo_scnet
Xload VIN VFB VIN VIN sky130_fd_pr__pfet_01v8_lvt L=12 W=6 nf=1
.ends

* follow: VOUT = 1e5 x (VREF - VFB), through 1 kohm into 100 pF
Xfollow vin vref_src clk sc_run pre vout_follow vfb_follow ph1_follow vref_follow copy
Eamp amp 0 vref_follow vfb_follow 1e5
Ramp amp vout_follow 1k
Cfollow vout_follow 0 100p

* fixed: VOUT at 1.0 V through 100 ohm, with 100 pF
Xfixed vin vref_src clk sc_run pre vout_fixed vfb_fixed ph1_fixed vref_fixed copy
Vfixed vout_src 0 1.0
Rfixed vout_src vout_fixed 100
Cfixed vout_fixed 0 100p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout_follow) v(ph1_follow) v(vfb_fixed) v(ph1_fixed)
tran 2n 13.5u
let vout_follow = v(vout_follow)
let ph1_follow = v(ph1_follow)
let vfb_fixed = v(vfb_fixed)
let ph1_fixed = v(ph1_fixed)
wrdata scnet.txt vout_follow ph1_follow vfb_fixed ph1_fixed
.endc
.end
