* pgcmp_block: PGOOD comparator trip on a slow falling VOUT ramp, delay, current, kickback
Vin vin 0 {vdd}
Vlog vlog 0 {vdd}
* VOUT: 1.15 V, ramp to 1.05 V from 5 to 55 us, back to 1.15 V at 58 us
Vout vout 0 PWL(0 1.15 5u 1.15 55u 1.05 58u 1.05 58.001u 1.15)
* VREF through 10 kohm, 0.6 pF of other load
Vref vref_src 0 {vref}
Rref vref_src vref 10k
Cref vref 0 0.6p
* CLK: 1 MHz, 1 ns edges, falling at 0.5 us + k us
Vclk_in clk_in 0 PWL(0 0 0.5u 0 0.501u {vdd} 0.999u {vdd} 1u 0) r=0
Xclk clk_in 0 0 vlog vlog clk sky130_fd_sc_hd__inv_2
* CMP_EN high from the start, low at 60 us
Ven_in en_in 0 PWL(0 0 60u 0 60.001u {vdd})
Xen en_in 0 0 vlog vlog cmp_en sky130_fd_sc_hd__inv_2
Xdut vin 0 vout vref clk cmp_en cmp ldo_pgcmp
* next stage: a kit gate
Xload cmp 0 0 vlog vlog cmp_b sky130_fd_sc_hd__inv_2
.options method=gear
.ic v(xdut.tap)=0.625 v(xdut.ht)=0.625 v(xdut.hr)=0.6 v(vref)=0.6

.control
set num_threads=1
save v(vout) v(clk) v(cmp) v(vref) v(vref_src) i(Vin) i(Vout)
tran 1n 65u 0 2n uic
meas tran vdd_m find v(clk) at=0.2u
let half = vdd_m/2
let tcmp = -1
let trise = -1
let tedge = -1
let tedge_r = -1
let cmp_hi = -1
let cmp_off = -1
meas tran cmp_hi find v(cmp) at=4.9u
meas tran tcmp when v(cmp)={half} fall=1 td=5u
meas tran trise when v(cmp)={half} rise=1 td=58u
meas tran cmp_off find v(cmp) at=61u
let kfall = floor((tcmp - 0.5u)/1u) + 1
let kfall_r = floor((trise - 0.5u)/1u) + 1
meas tran tedge when v(clk)={half} fall=$&kfall
meas tran tedge_r when v(clk)={half} fall=$&kfall_r
meas tran trip find v(vout) at=$&tedge
* current over four whole clock periods at 1.15 V, and with CMP_EN low
let ivin = -i(Vin)
let ivout = -i(Vout)
meas tran ivin_avg avg ivin from=1u to=5u
meas tran ivout_avg avg ivout from=1u to=5u
meas tran ipd_vin avg ivin from=62u to=65u
meas tran ipd_vout avg ivout from=62u to=65u
* kickback on VREF, peak deviation over two periods
let dref = abs(v(vref) - v(vref_src))
meas tran kick max dref from=2u to=4u
let ok = cmp_hi gt half and tcmp gt 5u and trise gt 58u and cmp_off lt 0.1*vdd_m
let ok = ok and tedge gt 0 and tedge_r gt 0 and tcmp - tedge lt 200n and trise - tedge_r lt 200n
if ok
  let trip_v = trip
  let cmp_delay_ns = (tcmp - tedge)*1e9
  if (trise - tedge_r)*1e9 > cmp_delay_ns
    let cmp_delay_ns = (trise - tedge_r)*1e9
  end
  let i_avg_ua = (ivin_avg + ivout_avg)*1e6
  let i_vout_ua = ivout_avg*1e6
  let ipd_na = (ipd_vin + ipd_vout)*1e9
  let vref_kick_mv = kick*1e3
  print trip_v cmp_delay_ns i_avg_ua i_vout_ua ipd_na vref_kick_mv
end
.endc
.end
