* iq: VIN current less the load after wake-up, whole macro with its sequencer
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

* VOUT's current, decoupling included, through a 0 V source
Vsense vout vload 0
Bload vload 0 I={iload}*min(1, max(V(vload), 0)/0.1)
Cload vload 0 100p

.control
set num_threads=1
save v(pgood) i(vin) i(vsense)
tran 5n 30u
* no figures from a run that stopped early: ngspice's measures read a window past its end as 0
let t_last = time[length(time) - 1]
if t_last < 30u - 1n
  echo "run ended at $&t_last s, before 30u: no figures"
  quit
end
let half = vdd/2
let window = (time ge 25u)*(time le 30u)
let pg_min = vecmin(v(pgood) + 10*(1 - window))

* five clock periods, 25 to 30 us
meas tran ivin_avg avg i(vin) from=25u to=30u
meas tran iout_avg avg i(vsense) from=25u to=30u
if pg_min > half
  let iq_ua = (-ivin_avg - iout_avg)*1e6
  echo "iq_ua = $&iq_ua"
end
.endc
.end
