* load_step: 0.5 to 5 mA and back with 1 us edges, then 50 uA to 5 mA and back, after wake-up
.model ldo_seq_model d_cosim simulation="$ROOT/build/seq/ldo_seq.so"
.include "$ROOT/cells/ldo_logic.spice"
.include "$ROOT/cells/ldo_top.spice"
.include "$ROOT/benches/harness.spice"
.csparam vdd={vdd}

* supplies; the bench's gates on their own supply, so that VIN's current is the macro's
Vin vin 0 {vdd}
Vgates gates 0 {vdd}

* EN rises at 1 us
Ven en_n 0 PWL(0 {vdd} 1u {vdd} 1.001u 0)

* load steps with 0.1 V of compliance, and the 100 pF decoupling; a B source's pwl carries its last
* slope on past the last point, so the list ends on a flat segment
Bload vout 0 I=pwl(time, 0,0.5m, 25u,0.5m, 26u,5m, 33u,5m, 34u,0.5m, 41u,0.5m, 42u,50u,
+ 49u,50u, 50u,5m, 57u,5m, 58u,50u, 1,50u)*min(1, max(V(vout), 0)/0.1)
Cload vout 0 100p

.control
set num_threads=1
save v(vout) v(pgood) v(xdut.xota.x3)
tran 5n 65u 0 20n
* no figures from a run that stopped early: ngspice's measures read a window past its end as 0
let t_last = time[length(time) - 1]
if t_last < 65u - 1n
  echo "run ended at $&t_last s, before 65u: no figures"
  quit
end

* reference levels: the last microsecond before each edge
meas tran v_lo avg v(vout) from=24u to=25u
meas tran v_hi avg v(vout) from=32u to=33u
meas tran v_lo2 avg v(vout) from=40u to=41u
meas tran v_light avg v(vout) from=48u to=49u
meas tran v_hi2 avg v(vout) from=56u to=57u
meas tran v_light2 avg v(vout) from=64u to=65u
meas tran pgood_before find v(pgood) at=25u

* Cc's current enters the inner node X3 of the mirror's split diode device and leaves through its
* lower half, which works in triode (about 30 mV), so V(X3) is proportional to that half's current; its
* lowest value over each edge's window, as a fraction of its value at rest, shows whether it cuts off
meas tran x3_rest avg v(xdut.xota.x3) from=24u to=25u
meas tran x3_min_1 min v(xdut.xota.x3) from=25u to=33u
meas tran x3_min_2 min v(xdut.xota.x3) from=33u to=41u
meas tran x3_min_3 min v(xdut.xota.x3) from=49u to=57u
meas tran x3_min_4 min v(xdut.xota.x3) from=57u to=65u
let comp_min_frac = min(x3_min_1, x3_min_2)/x3_rest
let comp_min_light_frac = min(x3_min_3, x3_min_4)/x3_rest
echo "comp_min_frac = $&comp_min_frac"
echo "comp_min_light_frac = $&comp_min_light_frac"

* deviations
meas tran min_up min v(vout) from=25u to=33u
meas tran max_down max v(vout) from=33u to=41u
meas tran min_up2 min v(vout) from=49u to=57u
meas tran max_down2 max v(vout) from=57u to=65u
let dv_mv = 1e3*max(v_lo - min_up, max_down - v_hi)
let dv_light_mv = 1e3*max(v_light - min_up2, max_down2 - v_hi2)

* settling: the last sample outside a 1% band (12 mV) around the level that follows each edge, counted
* from the start of the edge; an edge still outside its band in the last microsecond of its window has
* not settled, and then its step prints no settling time
let band = 0.012
let vo = v(vout)
let w1 = (time ge 25u)*(time lt 33u)
let w2 = (time ge 33u)*(time lt 41u)
let w3 = (time ge 49u)*(time lt 57u)
let w4 = (time ge 57u)*(time le 65u)
let t1 = vecmax(time*w1*(abs(vo - v_hi) gt band))
let t2 = vecmax(time*w2*(abs(vo - v_lo2) gt band))
let t3 = vecmax(time*w3*(abs(vo - v_hi2) gt band))
let t4 = vecmax(time*w4*(abs(vo - v_light2) gt band))
let settle1 = max(t1 - 25u, 0)
let settle2 = max(t2 - 33u, 0)
let settle3 = max(t3 - 49u, 0)
let settle4 = max(t4 - 57u, 0)
let settled_main = (settle1 lt 7u)*(settle2 lt 7u)
let settled_light = (settle3 lt 7u)*(settle4 lt 7u)
let settle_us = 1e6*max(settle1, settle2)
let settle_light_us = 1e6*max(settle3, settle4)

* every level that a step's edges settle to must be a regulated one
let levels_main = (abs(v_lo - 1.2) lt 0.036)*(abs(v_hi - 1.2) lt 0.036)*(abs(v_lo2 - 1.2) lt 0.036)
let levels_light = (abs(v_light - 1.2) lt 0.036)*(abs(v_hi2 - 1.2) lt 0.036)*(abs(v_light2 - 1.2) lt 0.036)
echo "main_settled = $&settled_main"
echo "main_levels_regulated = $&levels_main"
echo "light_settled = $&settled_light"
echo "light_levels_regulated = $&levels_light"

if pgood_before > vdd/2 & levels_main > 0
  echo "dv_mv = $&dv_mv"
  if settled_main > 0
    echo "settle_us = $&settle_us"
  end
end
if pgood_before > vdd/2 & levels_light > 0
  echo "dv_light_mv = $&dv_light_mv"
  if settled_light > 0
    echo "settle_light_us = $&settle_light_us"
  end
end
.endc
.end
