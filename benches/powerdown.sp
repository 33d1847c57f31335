* powerdown: VIN current with EN low, pass device leakage included, whole macro with its sequencer
.model ldo_seq_model d_cosim simulation="$ROOT/build/seq/ldo_seq.so"
.include "$ROOT/cells/ldo_logic.spice"
.include "$ROOT/cells/ldo_top.spice"
.csparam vdd={vdd}
.param iload=50u

* supplies; the bench's gates on their own supply, so that VIN's current is the macro's
Vin vin 0 {vdd}
Vdrv drv 0 {vdd}
Vref vref_src 0 {vref}
Rref vref_src vref 10k

* EN low throughout; CLK keeps running at 1 MHz
Ven en_n 0 {vdd}
Vclk clk_n 0 PWL(0 {vdd} 1n {vdd} 0.5u {vdd} 0.501u 0 1u 0 1.001u {vdd}) r=1n
Xen en_n 0 0 drv drv en sky130_fd_sc_hd__inv_2
Xclk clk_n 0 0 drv drv clk sky130_fd_sc_hd__inv_2

Xdut vin 0 vout vref clk en pgood ldo_top
Xpg pgood 0 0 drv drv pgood_n sky130_fd_sc_hd__inv_2

* load: a sink with 0.1 V of compliance takes the pass leakage; VOUT rests near 0 V
Bload vout 0 I={iload}*min(1, max(V(vout), 0)/0.1)
Cload vout 0 100p

.control
set num_threads=1
save v(vout) i(vin)
tran 5n 20u

* five clock periods, 15 to 20 us
meas tran ivin_avg avg i(vin) from=15u to=20u
let ipd_ua = -ivin_avg*1e6
let vout_pd = v(vout)[length(time) - 1]
echo "ipd_ua = $&ipd_ua"
echo "vout_pd = $&vout_pd"
.endc
.end
