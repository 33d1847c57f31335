* modes: VIN ramped with EN low, then wake-up; EN toggled low for 3 us after regulation
.model ldo_seq_model d_cosim simulation="$ROOT/build/seq/ldo_seq.so"
.include "$ROOT/cells/ldo_logic.spice"
.include "$ROOT/cells/ldo_top.spice"
.include "$ROOT/benches/harness.spice"
.csparam vdd={vdd}
.param iload=5e-5

* VIN from 0 to {vdd} in 20 us; the gates on VIN
Vin vin 0 PWL(0 0 20u {vdd})
Vgates gates vin 0

* EN low through the ramp, high at 21 us, low from 51 to 54 us
Ven en_n 0 PWL(0 {vdd} 21u {vdd} 21.001u 0 51u 0 51.001u {vdd} 54u {vdd} 54.001u 0)

* load: {iload} with 0.1 V of compliance, and the 100 pF decoupling
Bload vout 0 I={iload}*min(1, max(V(vout), 0)/0.1)
Cload vout 0 100p

.control
set num_threads=1
save v(vout) v(vin) v(en) v(pgood)
* steps of 50 ns at most: on the ramp the step decides how the latches power up
tran 5n 84u 0 50n
* no figures from a run that stopped early: ngspice's measures read a window past its end as 0
let t_last = time[length(time) - 1]
if t_last < 84u - 1n
  echo "run ended at $&t_last s, before 84u: no figures"
  quit
end
let tend = 84u
let half = vdd/2
let vo = v(vout)
let last = length(time) - 1

* EN edges: first samples past half of VIN
let ten1 = vecmin(time + 1*(v(en) lt half))
let tdn = vecmin(time + 1*(1 - (time gt ten1)*(v(en) lt half)))
let ten2 = vecmin(time + 1*(1 - (time gt tdn)*(v(en) ge half)))

* PGOOD above half of VIN while EN low on the ramp, counted from VIN = 0.5 V,
* and the highest VIN at which it was
let early = (time lt ten1)*(v(vin) gt 0.5)*(v(pgood) gt 0.5*v(vin))
let ramp_pgood_early = vecmax(early)
let ramp_pgood_vin = vecmax(early*v(vin))
echo "ramp_pgood_early = $&ramp_pgood_early"
echo "ramp_pgood_vin = $&ramp_pgood_vin"

* highest VOUT while EN low on the ramp
let ramp_vout_off = vecmax(vo*(time lt ten1))
echo "ramp_vout_off = $&ramp_vout_off"

* ramp: final value over the last clock period before EN falls; settling to within 2% of
* 1.200 V, printed only where VOUT ends within 3% of it
meas tran vfin1 avg v(vout) from=50u to=51u
meas tran pg1 find v(pgood) at=50.9u
let out1 = (abs(vo - 1.2) gt 0.024)*(time lt tdn)
let tout1 = vecmax(time*out1)
if ten1 < 22u & tdn < 52u & pg1 > half & tout1 < 48u
  meas tran ten1_x when v(en)=$&half rise=1
  let ramp_t_settle_us = (tout1 - ten1_x)*1e6
  let ramp_vout_peak = vecmax(vo*(time lt tdn))
  echo "ramp_vout_peak = $&ramp_vout_peak"
* VOUT last outside the band before EN rose is no wake-up: no figure
  if abs(vfin1 - 1.2) < 0.036 & ramp_t_settle_us > 0
    echo "ramp_t_settle_us = $&ramp_t_settle_us"
  end
end

* toggle: final value over the last clock period of the run
meas tran vfin2 avg v(vout) from=83u to=84u
let pg2 = v(pgood)[last]
let out2 = (abs(vo - 1.2) gt 0.024)*(time ge tdn)
let tout2 = vecmax(time*out2)
if ten2 < 55u & pg2 > half & tout2 < tend - 3u
  meas tran ten2_x when v(en)=$&half rise=2
  meas tran vt_x find v(vout) at=$&ten2_x
  let toggle_t_settle_us = (tout2 - ten2_x)*1e6
  let toggle_vout_peak = vecmax(vo*(time ge tdn))
  let toggle_vout_at_en = vt_x
  echo "toggle_vout_peak = $&toggle_vout_peak"
  if abs(vfin2 - 1.2) < 0.036 & toggle_t_settle_us > 0
    echo "toggle_t_settle_us = $&toggle_t_settle_us"
  end
  echo "toggle_vout_at_en = $&toggle_vout_at_en"
end
.endc
.end
