* wakeup: settling time, overshoot and VOUT at PGOOD from EN rising, whole macro with its sequencer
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
save v(vout) v(en) v(pgood) v(xdut.loop_en) i(vin)
* The run pauses at 25 us. Where VOUT is not yet within 2% of 1.200 V for the last 3 clocks with
* PGOOD high, it goes on to 40 us, so that a late wake-up is judged and not left without a figure.
* Steps of 20 ns at most: 50 ns moved the overshoot by 0.6 mV.
stop when time > 25u
tran 5n 40u 0 20n
let tend = 25u
let early_out = abs(v(vout) - 1.2) gt 0.024
let early_tout = vecmax(time*early_out)
let early_pg = v(pgood)[length(time) - 1]
if early_tout > tend - 3u | early_pg < vdd/2
  delete all
  resume
  let tend = 40u
end
* no figures from a run that stopped early: ngspice's measures read a window past its end as 0
let t_last = time[length(time) - 1]
if t_last < tend - 1n
  echo "run ended at $&t_last s, before $&tend s: no figures"
  quit
end
let tend_us = tend*1e6
echo "tend_us = $&tend_us"
let half = vdd/2
let vo = v(vout)
let ivin = -i(vin)

* EN, loop_en and PGOOD rising: first sample above half of VIN
let ten = vecmin(time + 1*(v(en) lt half))
let tloop = vecmin(time + 1*(v(xdut.loop_en) lt half))
let tpg = vecmin(time + 1*(v(pgood) lt half))
let pg_end = v(pgood)[length(time) - 1]

* before loop_en: crowbar current and early VOUT (R3); the peak is of
* clock-period averages, as the logic's edges alone reach 0.5 mA for a nanosecond
if tloop < tend
  let pre_run = (time ge ten) * (time lt tloop)
  let ivin_edge_ma = vecmax(ivin*pre_run)*1e3
  let vout_before_run = vecmax(vo*pre_run)
  let ivin_peak_ma = 0
  let periods = 0
  let ta = ten
  while ta + 1u <= tloop
    let tb = ta + 1u
    meas tran iclk avg i(vin) from=$&ta to=$&tb
    if -iclk*1e3 > ivin_peak_ma
      let ivin_peak_ma = -iclk*1e3
    end
    let periods = periods + 1
    let ta = tb
  end
* no whole clock period before loop_en: no figure
  if periods > 0
    echo "ivin_peak_ma = $&ivin_peak_ma"
  end
  echo "ivin_edge_ma = $&ivin_edge_ma"
  echo "vout_before_run = $&vout_before_run"
end

* final value: the last whole clock period
let tf0 = tend - 1u
meas tran vfinal avg v(vout) from=$&tf0 to=$&tend
* within 2% of 1.200 V, as the row states
let outside = abs(vo - 1.2) gt 0.024
let tout = vecmax(time*outside)

* woken: PGOOD rose and is high at the end, VOUT ends within 3% of 1.200 V and moves less than 24 mV
* over the last 3 clocks; only then are the peak and the VOUT at PGOOD figures
let last3 = time ge tend - 3u
let swing = vecmax(vo*last3) - vecmin(vo + 10*(1 - last3))
if tpg < tend & pg_end > half & abs(vfinal - 1.2) < 0.036 & swing < 0.024
  meas tran ten_x when v(en)=$&half rise=1
  meas tran tpg_x when v(pgood)=$&half rise=1
  meas tran vpg_x find v(vout) at=$&tpg_x
  let vout_at_pgood = vpg_x
  let vout_peak = vecmax(vo*(time ge ten))
  echo "vout_peak = $&vout_peak"
  echo "vout_at_pgood = $&vout_at_pgood"
* settled: within 2% of 1.200 V for good, for the last 3 clocks at least
  if tout < tend - 3u
    let t_settle_us = (tout - ten_x)*1e6
    echo "t_settle_us = $&t_settle_us"
  end
end
.endc
.end
