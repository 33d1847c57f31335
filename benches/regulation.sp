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
save v(vout) v(pgood) v(xdut.pg) v(xdut.xbuf.cso) v(xdut.xbuf.css) v(xdut.xbuf.fd)
save @m.xdut.xbuf.xm1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xbuf.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save v(vin) v(xdut.xota.tail) @m.xdut.xbias.xm3.msky130_fd_pr__pfet_01v8[vdsat]

* VOUT is read over the last clock period of a run that has settled: it moved less than 2% of 1.2 V
* within that period and less than 1 mV from its average five periods earlier. The run pauses at 30 us
* and every 5 us after, and VOUT is judged at the first pause where it has settled (35 us at ss, -40 C
* and 5 mA, where the main loop crosses near 25 kHz); not settled by 50 us, no figure. Steps of 50 ns
* at most.
stop when time > 30u
tran 5n 50u 0 50n
let tend = 30u
let settled = 0
let pass = 0
while pass < 5
* no figures from a run that stopped early: ngspice's measures read a window past its end as 0
  let t_last = time[length(time) - 1]
  if t_last < tend - 1n
    echo "run ended at $&t_last s, before $&tend s: no figures"
    quit
  end
  let ta = tend - 1u
  let te0 = tend - 6u
  let te1 = tend - 5u
  let tpg = tend - 10n
  meas tran vout_avg avg v(vout) from=$&ta to=$&tend
  meas tran pg_avg avg v(xdut.pg) from=$&ta to=$&tend
  meas tran cso_avg avg v(xdut.xbuf.cso) from=$&ta to=$&tend
  meas tran pgood_end find v(pgood) at=$&tpg
  meas tran vout_max max v(vout) from=$&ta to=$&tend
  meas tran vout_min min v(vout) from=$&ta to=$&tend
  meas tran vout_early avg v(vout) from=$&te0 to=$&te1
  let vout_pp_mv = (vout_max - vout_min)*1e3
  let drift_mv = abs(vout_avg - vout_early)*1e3
  if pgood_end > vdd/2 & vout_pp_mv < 24 & drift_mv < 1
    let settled = 1
    let pass = 5
  else
    if tend < 50u - 1n
      delete all
      let tend = tend + 5u
      stop when time > $&tend
      resume
    end
    let pass = pass + 1
  end
end
let tend_us = tend*1e6
echo "tend_us = $&tend_us"
echo "vout_pp_mv = $&vout_pp_mv"
echo "drift_mv = $&drift_mv"

* headroom of the CS device and the follower: vds - vdsat over the same period
let cs_vds_t = v(xdut.xbuf.cso) - v(xdut.xbuf.css)
let fol_vsd_t = v(xdut.pg) - v(xdut.xbuf.fd)
meas tran cs_vds avg cs_vds_t from=$&ta to=$&tend
meas tran cs_vdsat avg @m.xdut.xbuf.xm1.msky130_fd_pr__nfet_01v8[vdsat] from=$&ta to=$&tend
meas tran fol_vsd avg fol_vsd_t from=$&ta to=$&tend
meas tran fol_vdsat avg @m.xdut.xbuf.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat] from=$&ta to=$&tend
let cs_headroom_mv = 1e3*(cs_vds - abs(cs_vdsat))
let follower_headroom_mv = 1e3*(fol_vsd - abs(fol_vdsat))
* The amplifier's tail: its vsd, less the vdsat of the bias diode that it mirrors. Both have 4 um by
* 2 um fingers on VBP from VIN, so their vdsat is the same; the drawn amplifier's extracted devices
* carry no names to read it from.
let tail_vsd_t = v(vin) - v(xdut.xota.tail)
meas tran tail_vsd avg tail_vsd_t from=$&ta to=$&tend
meas tran tail_vdsat avg @m.xdut.xbias.xm3.msky130_fd_pr__pfet_01v8[vdsat] from=$&ta to=$&tend
let tail_headroom_mv = 1e3*(tail_vsd - abs(tail_vdsat))

if settled > 0
  echo "vout = $&vout_avg"
  echo "pg_v = $&pg_avg"
  echo "cso_v = $&cso_avg"
  echo "cs_headroom_mv = $&cs_headroom_mv"
  echo "follower_headroom_mv = $&follower_headroom_mv"
  echo "tail_headroom_mv = $&tail_headroom_mv"
end
.endc
.end
