* model_pgdiv: tap ratio of the PGOOD comparator's divider, VOUT at 1.2 V, comparator off
* The divider starts from 0 V, as the comparator's own .ic holds it through the operating point (a
* false point of the kit's res_xhigh_po would put hundreds of volts on it), and settles within 1 us.
Vin vin 0 {vdd}
Vref vref_src 0 {vref}
Rref vref_src vref 10k
Vout vout_src 0 1.2
Rout vout_src vout 1
Cout vout 0 100p

* CLK and CMP_EN low through kit inverters: the comparator rests
Vclk clk_n 0 {vdd}
Ven cmp_en_n 0 {vdd}
Xclk clk_n 0 0 vin vin clk sky130_fd_sc_hd__inv_2
Xen cmp_en_n 0 0 vin vin cmp_en sky130_fd_sc_hd__inv_2
Xdut vin 0 vout vref clk cmp_en cmp ldo_pgcmp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v(xdut.tap)
tran 5n 4u
let vout = v(vout)
let tap = v(xdut.tap)
wrdata pgdiv.txt vout tap
.endc
.end
