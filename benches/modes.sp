* modes: VIN ramped with EN low, then wake-up; EN toggled low for 3 us after regulation
.model ldo_seq_model d_cosim simulation="$ROOT/build/seq/ldo_seq.so"
.include "$ROOT/cells/ldo_logic.spice"
.include "$ROOT/cells/ldo_top.spice"
.csparam vdd={vdd}
.param iload=5e-5

* VIN from 0 to {vdd} in 20 us
Vin vin 0 PWL(0 0 20u {vdd})
Vref vref_src 0 {vref}
Rref vref_src vref 10k

* EN low through the ramp, high at 21 us, low from 40 to 43 us; CLK at 1 MHz throughout
Ven en_n 0 PWL(0 {vdd} 21u {vdd} 21.001u 0 40u 0 40.001u {vdd} 43u {vdd} 43.001u 0)
Vclk clk_n 0 PWL(0 {vdd} 1n {vdd} 0.5u {vdd} 0.501u 0 1u 0 1.001u {vdd}) r=1n
Xen en_n 0 0 vin vin en sky130_fd_sc_hd__inv_2
Xclk clk_n 0 0 vin vin clk sky130_fd_sc_hd__inv_2

Xdut vin 0 vout vref clk en pgood ldo_top
Xpg pgood 0 0 vin vin pgood_n sky130_fd_sc_hd__inv_2

* load: {iload} with 0.1 V of compliance, and the 100 pF decoupling
Bload vout 0 I={iload}*min(1, max(V(vout), 0)/0.1)
Cload vout 0 100p

.control
set num_threads=1
save v(vout) v(vin) v(en) v(pgood)
tran 5n 64u
let tend = 64u
let half = vdd/2
let vo = v(vout)
let last = length(time) - 1

* EN edges: first samples past half of VIN
let ten1 = vecmin(time + 1*(v(en) lt half))
let tdn = vecmin(time + 1*(1 - (time gt ten1)*(v(en) lt half)))
let ten2 = vecmin(time + 1*(1 - (time gt tdn)*(v(en) ge half)))

* PGOOD high while EN low on the ramp; below 0.5 V of VIN no level is defined
let early = (time lt ten1)*(v(vin) gt 0.5)*(v(pgood) gt 0.5*v(vin))
let ramp_pgood_early = vecmax(early)
echo "ramp_pgood_early = $&ramp_pgood_early"

* ramp: final value over the last clock period before EN falls
meas tran vfin1 avg v(vout) from=39u to=40u
meas tran pg1 find v(pgood) at=39.9u
let out1 = (abs(vo - vfin1) gt 0.02*vfin1)*(time lt tdn)
let tout1 = vecmax(time*out1)
if ten1 < 22u & tdn < 41u & pg1 > half & tout1 < 37u
  meas tran ten1_x when v(en)=$&half rise=1
  let ramp_t_settle_us = (tout1 - ten1_x)*1e6
  if ramp_t_settle_us < 0
    let ramp_t_settle_us = 0
  end
  let ramp_vout_peak = vecmax(vo*(time lt tdn))
  echo "ramp_vout_peak = $&ramp_vout_peak"
  echo "ramp_t_settle_us = $&ramp_t_settle_us"
end

* toggle: final value over the last clock period of the run
meas tran vfin2 avg v(vout) from=63u to=64u
let pg2 = v(pgood)[last]
let out2 = (abs(vo - vfin2) gt 0.02*vfin2)*(time ge tdn)
let tout2 = vecmax(time*out2)
if ten2 < 44u & pg2 > half & tout2 < tend - 3u
  meas tran ten2_x when v(en)=$&half rise=2
  meas tran vt_x find v(vout) at=$&ten2_x
  let toggle_t_settle_us = (tout2 - ten2_x)*1e6
  if toggle_t_settle_us < 0
    let toggle_t_settle_us = 0
  end
  let toggle_vout_peak = vecmax(vo*(time ge tdn))
  let toggle_vout_at_en = vt_x
  echo "toggle_vout_peak = $&toggle_vout_peak"
  echo "toggle_t_settle_us = $&toggle_t_settle_us"
  echo "toggle_vout_at_en = $&toggle_vout_at_en"
end
.endc
.end
