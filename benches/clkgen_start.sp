* clkgen_start: park in phase 1, clean start and stop on SC_RUN, scnet as load
Vin vin 0 {vdd}
Vref_source vref_source 0 {vref}
Rref vref_source vref 10k
Vout vout 0 1.2
* CLK high first, 1 MHz; SC_RUN rises 60 ns before a rising CLK edge, falls in a phase 2
Vclk_in clk_in 0 PWL(0 0 0.5u 0 0.501u {vdd} 0.999u {vdd} 1u 0) r=0
Xclk_buffer clk_in 0 0 vin vin clk sky130_fd_sc_hd__inv_2
Vrun_in run_in 0 PWL(0 {vdd} 2.94u {vdd} 2.941u 0 7.7u 0 7.701u {vdd})
Xrun_buffer run_in 0 0 vin vin sc_run sky130_fd_sc_hd__inv_2
Vpre pre 0 0
Xclkgen vin 0 clk sc_run ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb ldo_clkgen
Xscnet vin 0 vout vfb vref pre ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb ldo_scnet
.option method=gear
.csparam half={vdd/2}
.control
set num_threads=1
save ph1 ph2 ph1e ph2e
tran 1n 10u 0 2n
let ph2_first = -1e30
let ph2_last = -1e30
let parked_ph2 = -1e30
let parked_ph2e = -1e30
let parked_ph1 = -1e30
let parked_ph1e = -1e30
let stopped_ph2 = -1e30
let stopped_ph2e = -1e30
* phase 2 before the run latch opens: none
meas tran parked_ph2 max v(ph2) from=0.1u to=3.49u
meas tran parked_ph2e max v(ph2e) from=0.1u to=3.49u
* first phase 2 after SC_RUN: from the CLK fall at 3.5 us
meas tran ph2_first trig v(ph2) val=$&half rise=1 targ v(ph2) val=$&half fall=1
* last phase 2, cut by SC_RUN falling at 7.7 us: runs to the CLK rise at 8 us
meas tran ph2_last trig v(ph2) val=$&half rise=5 targ v(ph2) val=$&half fall=5
* parked again after the stop
meas tran stopped_ph2 max v(ph2) from=8.1u to=10u
meas tran stopped_ph2e max v(ph2e) from=8.1u to=10u
meas tran parked_ph1 min v(ph1) from=8.1u to=10u
meas tran parked_ph1e min v(ph1e) from=8.1u to=10u
if parked_ph2 > -1e29 and parked_ph2e > -1e29 and stopped_ph2 > -1e29 and stopped_ph2e > -1e29 and parked_ph1 > -1e29 and parked_ph1e > -1e29
  let park_ph2_v = max(max(parked_ph2, parked_ph2e), max(stopped_ph2, stopped_ph2e))
  let park_ph1_v = min(parked_ph1, parked_ph1e)
  echo "park_ph2_v = $&park_ph2_v"
  echo "park_ph1_v = $&park_ph1_v"
end
if ph2_first > -1e29 and ph2_last > -1e29
  let ph2_first_ns = ph2_first*1e9
  let ph2_last_ns = ph2_last*1e9
  echo "ph2_first_ns = $&ph2_first_ns"
  echo "ph2_last_ns = $&ph2_last_ns"
end
.endc
.end
