* regulation: VOUT after wake-up, whole macro with its sequencer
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
save v(vout) v(pgood) v(xdut.pg) v(xdut.xbuf.cso)
tran 5n 30u
meas tran vout_avg avg v(vout) from=29u to=30u
meas tran pg_avg avg v(xdut.pg) from=29u to=30u
meas tran cso_avg avg v(xdut.xbuf.cso) from=29u to=30u
meas tran pgood_end find v(pgood) at=30u
meas tran vout_max max v(vout) from=29u to=30u
meas tran vout_min min v(vout) from=29u to=30u
let vout_pp_mv = (vout_max - vout_min)*1e3
echo "vout_pp_mv = $&vout_pp_mv"
* a VOUT still moving by 2% of 1.2 V over the last period has not settled: no figure
if pgood_end > vdd/2 & vout_pp_mv < 24
  echo "vout = $&vout_avg"
  echo "pg_v = $&pg_avg"
  echo "cso_v = $&cso_avg"
end
.endc
.end
