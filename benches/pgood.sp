* pgood: PGOOD comparator with the sequencer; VOUT from a bench source
* A slow fall of VOUT gives the trip point; two fast drops, one 10 ns after a rising CLK edge and one
* 10 ns after a falling edge (a decision just missed), give the time from 1.06 V to PGOOD low.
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

* VOUT: 1.2 V; 1.15 V at 13 us, then down at 2 mV/us to 1.06 V at 58 us; 1.2 V again from 60 us;
* drop to 1.0 V in 2 ns at 70.51 us (10 ns after a rising CLK edge), back at 80 us;
* drop again at 85.01 us (10 ns after a falling edge, the comparator's decision just missed)
Vout vout_src 0 PWL(0 1.2 12u 1.2 13u 1.15 58u 1.06 60u 1.2
+ 70.51u 1.2 70.512u 1.0 80u 1.0 80.002u 1.2 85.01u 1.2 85.012u 1.0)
Rout vout_src vout 1

* the comparator and the sequencer, as in the macro
Xlogic vin 0 en clk cmp bias_en pre loop_en sc_run cmp_en pgood det_en det_tie ldo_logic
Xdut vin 0 vout vref clk cmp_en cmp ldo_pgcmp
Xpg pgood 0 0 vin vin pgood_n sky130_fd_sc_hd__inv_2
Cw_vref vref 0 50f

.control
set num_threads=1
save v(vout) v(cmp) v(pgood) v(clk) v(xdut.tap)
tran 2n 92u 0 20n
* no figures from a run that stopped early: ngspice's measures read a window past its end as 0
let t_last = time[length(time) - 1]
if t_last < 92u - 1n
  echo "run ended at $&t_last s, before 92u: no figures"
  quit
end
let half = vdd/2

* divider tap over the clock period before the slow fall, VOUT at 1.2 V: 25/46 of it, 0.652 V, on a
* sane operating point; hundreds of volts on a false one
meas tran tap_v avg v(xdut.tap) from=11u to=12u
echo "tap_v = $&tap_v"

* PGOOD high before the slow fall, else nothing is measured
meas tran pg_a find v(pgood) at=12u
if pg_a > half
* first low decision after 13 us: the latch output's first fall
  meas tran t_trip when v(cmp)=$&half fall=1 td=13u
  if t_trip < 58u
    meas tran vout_trip find v(vout) at=$&t_trip
    echo "trip_v = $&vout_trip"
  end
end

* fast drops: PGOOD high before each, 1.06 V crossing to PGOOD falling
meas tran pg_b find v(pgood) at=70.5u
meas tran pg_c find v(pgood) at=85u
if pg_b > half & pg_c > half
  meas tran t106_1 when v(vout)=1.06 fall=1 td=70u
  meas tran tlow_1 when v(pgood)=$&half fall=1 td=70u
  meas tran t106_2 when v(vout)=1.06 fall=1 td=85u
  meas tran tlow_2 when v(pgood)=$&half fall=1 td=85u
  let t_low1_us = (tlow_1 - t106_1)*1e6
  let t_low2_us = (tlow_2 - t106_2)*1e6
  if tlow_1 < 80u & tlow_2 < 92u
    let t_low_us = max(t_low1_us, t_low2_us)
    echo "t_low_us = $&t_low_us"
    echo "t_low1_us = $&t_low1_us"
    echo "t_low2_us = $&t_low2_us"
  end
end
.endc
.end
