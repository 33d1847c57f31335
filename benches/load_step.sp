* load_step: 0.5 to 5 mA and back with 1 us edges, then 50 uA to 5 mA and back, after wake-up
.model ldo_seq_model d_cosim simulation="$ROOT/build/seq/ldo_seq.so"
.include "$ROOT/cells/ldo_logic.spice"
.include "$ROOT/cells/ldo_top.spice"
.csparam vdd={vdd}

* supplies
Vin vin 0 {vdd}
Vref vref_src 0 {vref}
Rref vref_src vref 10k

* EN rises at 1 us, CLK at 1 MHz, both through kit inverters
Ven en_n 0 PWL(0 {vdd} 1u {vdd} 1.001u 0)
Vclk clk_n 0 PWL(0 {vdd} 1n {vdd} 0.5u {vdd} 0.501u 0 1u 0 1.001u {vdd}) r=1n
Xen en_n 0 0 vin vin en sky130_fd_sc_hd__inv_2
Xclk clk_n 0 0 vin vin clk sky130_fd_sc_hd__inv_2

Xdut vin 0 vout vref clk en pgood ldo_top
Xpg pgood 0 0 vin vin pgood_n sky130_fd_sc_hd__inv_2

* load steps with 0.1 V of compliance, and the 100 pF decoupling; a B source's pwl carries its last
* slope on past the last point, so the list ends on a flat segment
Bload vout 0 I=pwl(time, 0,0.5m, 25u,0.5m, 26u,5m, 33u,5m, 34u,0.5m, 41u,0.5m, 42u,50u,
+ 49u,50u, 50u,5m, 57u,5m, 58u,50u, 1,50u)*min(1, max(V(vout), 0)/0.1)
Cload vout 0 100p

.control
set num_threads=1
save v(vout) v(pgood)
tran 5n 65u

* reference levels: the last microsecond before each edge
meas tran v_lo avg v(vout) from=24u to=25u
meas tran v_hi avg v(vout) from=32u to=33u
meas tran v_lo2 avg v(vout) from=40u to=41u
meas tran v_light avg v(vout) from=48u to=49u
meas tran v_hi2 avg v(vout) from=56u to=57u
meas tran v_light2 avg v(vout) from=64u to=65u
meas tran pgood_before find v(pgood) at=25u

* deviations
meas tran min_up min v(vout) from=25u to=33u
meas tran max_down max v(vout) from=33u to=41u
meas tran min_up2 min v(vout) from=49u to=57u
meas tran max_down2 max v(vout) from=57u to=65u
let dv_mv = 1e3*max(v_lo - min_up, max_down - v_hi)
let dv_light_mv = 1e3*max(v_light - min_up2, max_down2 - v_hi2)

* settling: last exit from a 1% band around the level that follows each edge; where VOUT never
* leaves the band the measure finds nothing and keeps the edge time, so that edge counts 0 us
let band = 0.012
let t_up = 25u
let t_down = 33u
let t_up2 = 49u
let t_down2 = 57u
let lo = v_hi - band
let hi = v_hi + band
let s1 = 25u
meas tran s1 when v(vout)=lo cross=last from=25u to=33u
let s2 = 25u
meas tran s2 when v(vout)=hi cross=last from=25u to=33u
let lo = v_lo2 - band
let hi = v_lo2 + band
let s3 = 33u
meas tran s3 when v(vout)=lo cross=last from=33u to=41u
let s4 = 33u
meas tran s4 when v(vout)=hi cross=last from=33u to=41u
let lo = v_hi2 - band
let hi = v_hi2 + band
let s5 = 49u
meas tran s5 when v(vout)=lo cross=last from=49u to=57u
let s6 = 49u
meas tran s6 when v(vout)=hi cross=last from=49u to=57u
let lo = v_light2 - band
let hi = v_light2 + band
let s7 = 57u
meas tran s7 when v(vout)=lo cross=last from=57u to=65u
let s8 = 57u
meas tran s8 when v(vout)=hi cross=last from=57u to=65u
let settle_us = 1e6*max(max(s1, s2) - t_up, max(s3, s4) - t_down)
let settle_light_us = 1e6*max(max(s5, s6) - t_up2, max(s7, s8) - t_down2)
if pgood_before > vdd/2
  echo "dv_mv = $&dv_mv"
  echo "settle_us = $&settle_us"
  echo "dv_light_mv = $&dv_light_mv"
  echo "settle_light_us = $&settle_light_us"
end
.endc
.end
