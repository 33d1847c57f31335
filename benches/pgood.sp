* pgood: PGOOD comparator with the sequencer; VOUT from a bench source
* Two fast drops, one 10 ns after a rising CLK edge and one 10 ns after a falling edge (a decision just
* missed), give the time from 1.06 V to PGOOD low; a slow fall of VOUT after them gives the trip point,
* and the run stops at the comparator's first low decision on it.
.model ldo_seq_model d_cosim simulation="$ROOT/build/seq/ldo_seq.so"
.include "$ROOT/cells/ldo_logic.spice"
.csparam vdd={vdd}

Vin vin 0 {vdd}
Vref vref_src 0 {vref}
Rref vref_src vref 10k

* EN rises at 1 us; CLK at 1 MHz, rising at k + 0.5 us and falling at k us, both through kit inverters
Ven en_n 0 PWL(0 {vdd} 1u {vdd} 1.001u 0)
Vclk clk_n 0 PWL(0 {vdd} 1n {vdd} 0.5u {vdd} 0.501u 0 1u 0 1.001u {vdd}) r=1n
Xen en_n 0 0 vin vin en sky130_fd_sc_hd__inv_2
Xclk clk_n 0 0 vin vin clk sky130_fd_sc_hd__inv_2

* VOUT: 1.2 V; drop to 1.0 V in 2 ns at 10.51 us (10 ns after a rising CLK edge), back at 18 us;
* drop again at 21.01 us (10 ns after a falling edge), back at 29 us; then 1.15 V at 33 us, 1.13 V at
* 35 us and down at 2 mV/us through the row's band to 1.076 V at 62 us, 1.06 V at 64 us. Each decision
* in the band sees the level of a 2 mV/us fall from 1.15 V; a trip outside it is read on the faster
* segments.
Vout vout_src 0 PWL(0 1.2 10.51u 1.2 10.512u 1.0 18u 1.0 18.002u 1.2 21.01u 1.2 21.012u 1.0
+ 29u 1.0 29.002u 1.2 32u 1.2 33u 1.15 35u 1.13 62u 1.076 64u 1.06)
Rout vout_src vout 1

* the comparator and the sequencer, as in the macro
Xlogic vin 0 en clk cmp bias_en pre loop_en sc_run cmp_en pgood ldo_logic
Xdut vin 0 vout vref clk cmp_en cmp ldo_pgcmp
Xpg pgood 0 0 vin vin pgood_n sky130_fd_sc_hd__inv_2
Cw_vref vref 0 50f

.control
set num_threads=1
save v(vout) v(cmp) v(pgood) v(xdut.tap)
let half = vdd/2
stop when time > 33u when v(cmp) < $&half
tran 2n 64u 0 50n
* on for 0.2 us past the stop, so that the trip's measures read inside the run
let t_stop = time[length(time) - 1]
if t_stop < 64u - 1n
  delete all
  let t_more = t_stop + 200n
  stop when time > $&t_more
  resume
end
* no figures from a run that stopped early: ngspice's measures read a window past its end as 0
let t_last = time[length(time) - 1]
if t_last < 33u
  echo "run ended at $&t_last s, before 33 us: no figures"
  quit
end

* divider tap over the clock period before the first drop, VOUT at 1.2 V: 25/46 of it, 0.652 V, on a
* sane operating point; hundreds of volts on a false one
meas tran tap_v avg v(xdut.tap) from=9u to=10u
echo "tap_v = $&tap_v"

* PGOOD high before the slow fall, else nothing is measured; the first low decision after 33 us (the
* latch output's first fall) before the fall's end
meas tran pg_a find v(pgood) at=32u
if pg_a > half
  meas tran t_trip when v(cmp)=$&half fall=1 td=33u
  if t_trip < 64u
    meas tran vout_trip find v(vout) at=$&t_trip
    echo "trip_v = $&vout_trip"
  end
end

* fast drops: PGOOD high before each, 1.06 V crossing to PGOOD falling
meas tran pg_b find v(pgood) at=10.5u
meas tran pg_c find v(pgood) at=21u
if pg_b > half & pg_c > half
  meas tran t106_1 when v(vout)=1.06 fall=1 td=10u
  meas tran tlow_1 when v(pgood)=$&half fall=1 td=10u
  meas tran t106_2 when v(vout)=1.06 fall=1 td=21u
  meas tran tlow_2 when v(pgood)=$&half fall=1 td=21u
  let t_low1_us = (tlow_1 - t106_1)*1e6
  let t_low2_us = (tlow_2 - t106_2)*1e6
  if tlow_1 < 18u & tlow_2 < 29u
    let t_low_us = max(t_low1_us, t_low2_us)
    echo "t_low_us = $&t_low_us"
    echo "t_low1_us = $&t_low1_us"
    echo "t_low2_us = $&t_low2_us"
  end
end
.endc
.end
