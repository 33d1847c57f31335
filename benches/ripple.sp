* ripple: VOUT peak-to-peak at the 1 MHz clock in steady state, whole macro with its sequencer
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

* load: {iload} with 0.1 V of compliance, and the 100 pF decoupling
Bload vout 0 I={iload}*min(1, max(V(vout), 0)/0.1)
Cload vout 0 100p

.control
set num_threads=1
save v(vout) v(pgood)
* steps of 20 ns at most: the peak-to-peak moved by 0.02 mV from 5 ns
tran 5n 40u 0 20n
* no figures from a run that stopped early: ngspice's measures read a window past its end as 0
let t_last = time[length(time) - 1]
if t_last < 40u - 1n
  echo "run ended at $&t_last s, before 40u: no figures"
  quit
end
let half = vdd/2

* five clock periods, 35 to 40 us, with PGOOD high throughout. VOUT settles last at ss, -40 C and
* 5 mA (the main loop crosses at about 25 kHz there), within 0.1 mV of its final value from 35 us,
* and the figure stands only where the first and last periods' averages differ by less than 0.5 mV:
* a drift is not ripple
let window = (time ge 35u)*(time le 40u)
let pg_min = vecmin(v(pgood) + 10*(1 - window))
meas tran vfirst avg v(vout) from=35u to=36u
meas tran vlast avg v(vout) from=39u to=40u
let drift_mv = abs(vlast - vfirst)*1e3
echo "drift_mv = $&drift_mv"
if pg_min > half & drift_mv < 0.5
  let vmax = vecmax(v(vout)*window)
  let vmin = vecmin(v(vout) + 10*(1 - window))
  let vpp_mv = (vmax - vmin)*1e3
  echo "vpp_mv = $&vpp_mv"
end
.endc
.end
