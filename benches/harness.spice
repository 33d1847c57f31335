* harness: the macro with VREF through 10 kohm, CLK and EN through kit inverters, PGOOD into one
* The deck gives VIN (vin), the inverters' supply (gates), EN's inverted drive (en_n) and the load.

Vref vref_src 0 {vref}
Rref vref_src vref 10k

* CLK at 1 MHz, rising at k + 0.5 us
Vclk clk_n 0 PWL(0 {vdd} 1n {vdd} 0.5u {vdd} 0.501u 0 1u 0 1.001u {vdd}) r=1n
Xen en_n 0 0 gates gates en sky130_fd_sc_hd__inv_2
Xclk clk_n 0 0 gates gates clk sky130_fd_sc_hd__inv_2

Xdut vin 0 vout vref clk en pgood ldo_top
Xpg pgood 0 0 gates gates pgood_n sky130_fd_sc_hd__inv_2
