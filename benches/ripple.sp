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
tran 5n 35u
let half = vdd/2

* five clock periods, 30 to 35 us, with PGOOD high throughout
let window = (time ge 30u)*(time le 35u)
let pg_min = vecmin(v(pgood) + 10*(1 - window))
if pg_min > half
  let vmax = vecmax(v(vout)*window)
  let vmin = vecmin(v(vout) + 10*(1 - window))
  let vpp_mv = (vmax - vmin)*1e3
  echo "vpp_mv = $&vpp_mv"
end
.endc
.end
