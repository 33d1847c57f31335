* scnet_block: SC feedback divider with its clock generator, VOUT forced
* supplies: clock generator on its own source for its current
Vin vin 0 {vdd}
Vclkgen vin_clkgen 0 {vdd}
Vref_source vref_source 0 {vref}
Rref vref_source vref 10k
* VOUT: 1.2 V, then 1.25 V from 24.25 us, through 100 ohm
Vout_source vout_source 0 PWL(0 1.2 24.25u 1.2 24.251u 1.25)
Rout vout_source vout 100
* logic inputs through kit inverters: CLK high first, 1 MHz; PRE high until 3.25 us; SC_RUN high
Vclk_in clk_in 0 PWL(0 0 0.5u 0 0.501u {vdd} 0.999u {vdd} 1u 0) r=0
Xclk_buffer clk_in 0 0 vin vin clk sky130_fd_sc_hd__inv_2
Vpre_in pre_in 0 PWL(0 0 3.25u 0 3.251u {vdd})
Xpre_buffer pre_in 0 0 vin vin pre sky130_fd_sc_hd__inv_2
Vrun_in run_in 0 0
Xrun_buffer run_in 0 0 vin vin sc_run sky130_fd_sc_hd__inv_2
* blocks
Xclkgen vin_clkgen 0 clk sc_run ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb ldo_clkgen
Xscnet vin 0 vout vfb vref pre ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb ldo_scnet
* replica of the OTA input pair: 10 uA tail, lvt gates of about 30 fF on VFB and VREF
Itail vin tail 10u
Xinput_fb mirror vfb tail tail sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0
Xinput_ref mirror vref tail tail sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0
Vmirror mirror 0 0.5
* Gear: the trapezoidal rule rings on the switched nodes and biases the averages
.option method=gear
.csparam half={vdd/2}
.csparam vref_value={vref}
.control
set num_threads=1
save vfb vout vref ph1 ph2 ph1e ph2e vclkgen#branch
tran 1n 45u 0 2n
let vfb12_avg = -1e30
let vout12_avg = -1e30
let vfb_avg = -1e30
let vout_avg = -1e30
let vref_avg = -1e30
let gap12 = -1e30
let gap21 = -1e30
let settle1 = -1e30
let settle2 = -1e30
let lead1 = -1e30
let lead2 = -1e30
let iclkgen = -1e30
meas tran vfb12_avg avg v(vfb) from=23u to=24u
meas tran vout12_avg avg v(vout) from=23u to=24u
meas tran vfb_avg avg v(vfb) from=44u to=45u
meas tran vout_avg avg v(vout) from=44u to=45u
meas tran vref_avg avg v(vref) from=44u to=45u
meas tran gap12 trig v(ph1) val=$&half fall=1 td=40u targ v(ph2) val=$&half rise=1 td=40u
meas tran gap21 trig v(ph2) val=$&half fall=1 td=40u targ v(ph1) val=$&half rise=1 td=40u
meas tran settle1 trig v(ph1) val=$&half rise=1 td=40u targ v(ph1e) val=$&half rise=1 td=40u
meas tran settle2 trig v(ph2) val=$&half rise=1 td=40u targ v(ph2e) val=$&half rise=1 td=40u
meas tran lead1 trig v(ph1e) val=$&half fall=1 td=40u targ v(ph1) val=$&half fall=1 td=40u
meas tran lead2 trig v(ph2e) val=$&half fall=1 td=40u targ v(ph2) val=$&half fall=1 td=40u
meas tran iclkgen avg i(vclkgen) from=30u to=40u
if vfb12_avg > -1e29 and vout12_avg > -1e29
  let vfb_err_1v2_mv = (vfb12_avg - vout12_avg/2)*1e3
  echo "vfb_err_1v2_mv = $&vfb_err_1v2_mv"
end
if vfb_avg > -1e29 and vout_avg > -1e29 and vref_avg > -1e29
  let vfb_err_mv = (vfb_avg - vout_avg/2)*1e3
  let vref_err_mv = (vref_avg - vref_value)*1e3
  echo "vfb_err_mv = $&vfb_err_mv"
  echo "vref_err_mv = $&vref_err_mv"
end
if gap12 > -1e29 and gap21 > -1e29
  let gap_ns = min(gap12, gap21)*1e9
  echo "gap_ns = $&gap_ns"
end
if settle1 > -1e29 and settle2 > -1e29
  let settle_ns = min(settle1, settle2)*1e9
  echo "settle_ns = $&settle_ns"
end
if lead1 > -1e29 and lead2 > -1e29
  let lead_ns = min(lead1, lead2)*1e9
  echo "lead_ns = $&lead_ns"
end
if iclkgen > -1e29
  let iavg_ua = -iclkgen*1e6
  echo "iavg_ua = $&iavg_ua"
end
.endc
.end
