* model_wakeup: the whole macro's wake-up from EN rising at 5 mA, as the wake-up bench runs it
.model ldo_seq_model d_cosim simulation="$ROOT/build/seq/ldo_seq.so"
.include "$ROOT/cells/ldo_logic.spice"
.include "$ROOT/cells/ldo_top.spice"
.include "$ROOT/benches/harness.spice"
.csparam vdd={vdd}
.param iload=5e-3

Vin vin 0 {vdd}
Vgates gates 0 {vdd}

* EN rises at 1 us
Ven en_n 0 PWL(0 {vdd} 1u {vdd} 1.001u 0)

* load: {iload} with 0.1 V of compliance, and the 100 pF decoupling
Bload vout 0 I={iload}*min(1, max(V(vout), 0)/0.1)
Cload vout 0 100p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(en) v(pgood)
* The run pauses at 30 us and goes on to 40 us where VOUT is not yet within 2% of 1.200 V for the
* last 3 clocks with PGOOD high, as in the wake-up bench
stop when time > 30u
tran 5n 40u
let outside = abs(v(vout) - 1.2) gt 0.024
let last_outside = vecmax(time*outside)
let pgood_end = v(pgood)[length(time) - 1]
let tend = 30u
if last_outside > tend - 3u | pgood_end < vdd/2
  delete all
  resume
  let tend = 40u
end
echo "wakeup_end_s = $&tend"
let vout = v(vout)
let en = v(en)
let pgood = v(pgood)
wrdata wakeup.txt vout en pgood
.endc
.end
