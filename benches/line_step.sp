* line_step: VOUT excursion for a 300 mV VIN step in 1 us and back, whole macro with its sequencer
.model ldo_seq_model d_cosim simulation="$ROOT/build/seq/ldo_seq.so"
.include "$ROOT/cells/ldo_logic.spice"
.include "$ROOT/cells/ldo_top.spice"
.include "$ROOT/benches/harness.spice"
.csparam vdd={vdd}

* VIN starts at {vdd} and steps 300 mV up where that stays within 1.98 V, otherwise down; at tt, where
* neither stays within 1.62 to 1.98 V, it starts 150 mV low and steps up
.param vstart={vdd + 0.3 <= 1.98 ? vdd : (vdd - 0.3 >= 1.62 ? vdd : vdd - 0.15)}
.param dvin={vstart + 0.3 <= 1.98 ? 0.3 : -0.3}

* VIN steps at 26 us and back at 36 us; the gates on VIN
Vin vin 0 PWL(0 {vstart} 26u {vstart} 27u {vstart + dvin} 36u {vstart + dvin} 37u {vstart})
Vgates gates vin 0

* EN rises at 1 us
Ven en_n 0 PWL(0 {vdd} 1u {vdd} 1.001u 0)

* load: {iload} with 0.1 V of compliance, and the 100 pF decoupling
Bload vout 0 I={iload}*min(1, max(V(vout), 0)/0.1)
Cload vout 0 100p

.control
set num_threads=1
save v(vout) v(pgood)
* steps of 50 ns at most
tran 5n 42u 0 50n
* no figures from a run that stopped early: ngspice's measures read a window past its end as 0
let t_last = time[length(time) - 1]
if t_last < 42u - 1n
  echo "run ended at $&t_last s, before 42u: no figures"
  quit
end
let half = vdd/2
let vo = v(vout)

* reference: the clock period before the step
meas tran vref0 avg v(vout) from=25u to=26u

* settled before the step: PGOOD high and VOUT within 2% from 22 to 26 us
let before = (time ge 22u)*(time le 26u)
let pg_min = vecmin(v(pgood) + 10*(1 - before))
let dev_before = vecmax(abs(vo - vref0)*before)
if pg_min > half & dev_before < 0.02*vref0
  let dev = abs(vo - vref0)
  let dv_edge1_mv = vecmax(dev*(time ge 26u)*(time lt 36u))*1e3
  let dv_edge2_mv = vecmax(dev*(time ge 36u))*1e3
  let dv_mv = max(dv_edge1_mv, dv_edge2_mv)
  echo "dv_mv = $&dv_mv"
  echo "dv_edge1_mv = $&dv_edge1_mv"
  echo "dv_edge2_mv = $&dv_edge2_mv"
end
.endc
.end
