* powerdown: VIN current with EN low, pass device leakage included, whole macro with its sequencer
.model ldo_seq_model d_cosim simulation="$ROOT/build/seq/ldo_seq.so"
.include "$ROOT/cells/ldo_logic.spice"
.include "$ROOT/cells/ldo_top.spice"
.include "$ROOT/benches/harness.spice"
.csparam vdd={vdd}
.param iload=50u

* supplies; the bench's gates on their own supply, so that VIN's current is the macro's
Vin vin 0 {vdd}
Vgates gates 0 {vdd}

* EN low throughout
Ven en_n 0 {vdd}

* load: a sink with 0.1 V of compliance takes the pass leakage; VOUT rests near 0 V
Bload vout 0 I={iload}*min(1, max(V(vout), 0)/0.1)
Cload vout 0 100p

.control
set num_threads=1
save v(vout) i(vin)
tran 5n 20u
* no figures from a run that stopped early: ngspice's measures read a window past its end as 0
let t_last = time[length(time) - 1]
if t_last < 20u - 1n
  echo "run ended at $&t_last s, before 20u: no figures"
  quit
end

* five clock periods, 15 to 20 us
meas tran ivin_avg avg i(vin) from=15u to=20u
let ipd_ua = -ivin_avg*1e6
let vout_pd = v(vout)[length(time) - 1]
echo "ipd_ua = $&ipd_ua"
echo "vout_pd = $&vout_pd"
.endc
.end
