* seq_cosim: sequencer block in d_cosim, wake-up timing from EN
.model ldo_seq_model d_cosim simulation="$ROOT/build/seq/ldo_seq.so"
.include "$ROOT/cells/ldo_logic.spice"

Vin vin 0 {vdd}
.csparam vdd={vdd}

* EN rises at 2.3 us; CLK rises at k + 0.5 us; CMP rises at 8.05 us, after the falling edge at 8 us
Ven  en_n  0 PWL(0 {vdd} 2.3u {vdd} 2.301u 0)
Vclk clk_n 0 PWL(0 {vdd} 1n {vdd} 0.5u {vdd} 0.501u 0 1u 0 1.001u {vdd}) r=1n
Vcmp cmp_n 0 PWL(0 {vdd} 8.05u {vdd} 8.051u 0)
Xen  en_n  0 0 vin vin en  sky130_fd_sc_hd__inv_2
Xclk clk_n 0 0 vin vin clk sky130_fd_sc_hd__inv_2
Xcmp cmp_n 0 0 vin vin cmp sky130_fd_sc_hd__inv_2

Xlogic vin 0 en clk cmp bias_en pre loop_en sc_run cmp_en pgood ldo_logic

* about 20 fF of wire and gate at each output
Cbias_en bias_en 0 20f
Cpre     pre     0 20f
Cloop_en loop_en 0 20f
Csc_run  sc_run  0 20f
Ccmp_en  cmp_en  0 20f
Cpgood   pgood   0 20f

.control
set num_threads=1
save v(en) v(bias_en) v(loop_en) v(pgood)
tran 2n 10u
let half = vdd/2
let t_en = -1
let t_bias = -1
let t_run = -1
let t_pgood = -1
meas tran t_en    when v(en)=half rise=1
meas tran t_bias  when v(bias_en)=half rise=1
meas tran t_run   when v(loop_en)=half rise=1
meas tran t_pgood when v(pgood)=half rise=1
if t_en > 0 & t_bias > t_en & t_run > t_en & t_pgood > t_en
  let t_bias_us  = (t_bias - t_en)*1e6
  let t_run_us   = (t_run - t_en)*1e6
  let t_pgood_us = (t_pgood - t_en)*1e6
  echo "t_bias_us = $&t_bias_us"
  echo "t_run_us = $&t_run_us"
  echo "t_pgood_us = $&t_pgood_us"
end
.endc
.end
