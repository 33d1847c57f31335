* ldo_logic: wake-up sequencer (rtl/ldo_seq.sv in d_cosim), kit buffers on VIN at every output
.subckt ldo_logic VIN VSS EN CLK CMP BIAS_EN PRE LOOP_EN SC_RUN CMP_EN PGOOD
* inputs, msb first: in = {cmp, en, clk}
Ain [%vd(CMP VSS) %vd(EN VSS) %vd(CLK VSS)] [cmp_d en_d clk_d] to_digital
* threshold at VIN/2, no hysteresis; 20 ps, far below the kit gates' own delays
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p

* sequencer; delay = the d_cosim default, 1 ns (the deck's .model line)
Aseq [cmp_d en_d clk_d] [bias_en_d ~pre_d loop_en_d sc_run_d cmp_en_d pgood_d] ldo_seq_model

* outputs, msb first: out = {bias_en, pre_n, loop_en, sc_run, cmp_en, pgood}; ~ makes PRE 1 at the
* operating point, where d_cosim still holds every output at 0
Aout [bias_en_d pre_d loop_en_d sc_run_d cmp_en_d pgood_d]
+ [%vd(bias_en_a VSS) %vd(pre_a VSS) %vd(loop_en_a VSS) %vd(sc_run_a VSS) %vd(cmp_en_a VSS) %vd(pgood_a VSS)]
+ to_analog
* 0 / VIN levels; 100 ps edges, as a kit gate's, into the buffers
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=100p t_fall=100p

* transistor-level VIN logic levels at the ports
Xbias_en bias_en_a VSS VSS VIN VIN BIAS_EN sky130_fd_sc_hd__buf_2
Xpre     pre_a     VSS VSS VIN VIN PRE     sky130_fd_sc_hd__buf_2
Xloop_en loop_en_a VSS VSS VIN VIN LOOP_EN sky130_fd_sc_hd__buf_2
Xsc_run  sc_run_a  VSS VSS VIN VIN SC_RUN  sky130_fd_sc_hd__buf_2
Xcmp_en  cmp_en_a  VSS VSS VIN VIN CMP_EN  sky130_fd_sc_hd__buf_2
Xpgood   pgood_a   VSS VSS VIN VIN PGOOD   sky130_fd_sc_hd__buf_2

* PGOOD pull-down, about 3 Mohm. Below about 0.74 V of VIN the buffer's devices are all below
* threshold and leave PGOOD near half of VIN with EN low (ss and ff, -40 C); the resistor holds it
* low then, and costs 0.6 uA at tt while PGOOD is high
XRpg1 PGOOD pgpd1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=100
XRpg2 pgpd1 pgpd2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=100
XRpg3 pgpd2 pgpd3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=100
XRpg4 pgpd3 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=100
.ends
