* line_step: VOUT excursion for a 300 mV VIN step in 1 us and back, whole macro with its sequencer
.model ldo_seq_model d_cosim simulation="$ROOT/build/seq/ldo_seq.so"
.include "$ROOT/cells/ldo_logic.spice"
.include "$ROOT/cells/ldo_top.spice"
.csparam vdd={vdd}

* up by 300 mV where that stays within 1.98 V, otherwise down
.param dvin={vdd + 0.3 <= 1.98 ? 0.3 : -0.3}

* VIN steps at 26 us and back at 36 us
Vin vin 0 PWL(0 {vdd} 26u {vdd} 27u {vdd + dvin} 36u {vdd + dvin} 37u {vdd})
Vref vref_src 0 {vref}
Rref vref_src vref 10k

* EN rises at 1 us, CLK at 1 MHz, both through kit inverters on VIN
Ven en_n 0 PWL(0 {vdd} 1u {vdd} 1.001u 0)
Vclk clk_n 0 PWL(0 {vdd} 1n {vdd} 0.5u {vdd} 0.501u 0 1u 0 1.001u {vdd}) r=1n
Xen en_n 0 0 vin vin en sky130_fd_sc_hd__inv_2
Xclk clk_n 0 0 vin vin clk sky130_fd_sc_hd__inv_2

Xdut vin 0 vout vref clk en pgood ldo_top
Xpg pgood 0 0 vin vin pgood_n sky130_fd_sc_hd__inv_2

* load: {iload} with 0.1 V of compliance, and the 100 pF decoupling
Bload vout 0 I={iload}*min(1, max(V(vout), 0)/0.1)
Cload vout 0 100p

.control
set num_threads=1
save v(vout) v(pgood)
tran 5n 42u
let half = vdd/2
let vo = v(vout)

* reference: the clock period before the step
meas tran vref0 avg v(vout) from=25u to=26u

* settled before the step: PGOOD high and VOUT within 2% from 22 to 26 us
let before = (time ge 22u)*(time le 26u)
let pg_min = vecmin(v(pgood) + 10*(1 - before))
let dev_before = vecmax(abs(vo - vref0)*before)
if pg_min > half & dev_before < 0.02*vref0
  let dev = abs(vo - vref0)
  let dv_edge1_mv = vecmax(dev*(time ge 26u)*(time lt 36u))*1e3
  let dv_edge2_mv = vecmax(dev*(time ge 36u))*1e3
  let dv_mv = max(dv_edge1_mv, dv_edge2_mv)
  echo "dv_mv = $&dv_mv"
  echo "dv_edge1_mv = $&dv_edge1_mv"
  echo "dv_edge2_mv = $&dv_edge2_mv"
end
.endc
.end
