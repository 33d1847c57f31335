* model_bias: beta multiplier start-up from BIAS_EN rising, as case a of the bias start-up bench
Vin vin 0 {vdd}
Ven_n en_n 0 PWL(0 {vdd} 1u {vdd} 1.001u 0)
Xinv en_n 0 0 vin vin bias_en sky130_fd_sc_hd__inv_2
Xbias vin 0 bias_en vbn vbp ldo_bias

* load: one unit of each mirror, drains at 0.6 V, and 4 pF of gates on each line
Cn vbn 0 4p
Cp vbp 0 4p
XMn dn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0
XMp dp vbp vin vin sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0
Vmn dn 0 0.6
Vmp dp 0 0.6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(bias_en) i(vmn) i(vmp)
tran 10n 11u 0 20n
let bias_en = v(bias_en)
let sink = -i(vmn)
let source = i(vmp)
wrdata bias.txt bias_en sink source
.endc
.end
