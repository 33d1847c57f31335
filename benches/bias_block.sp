* bias_block: beta multiplier currents, supply and power-down current, restart
Vblk vblk 0 {vdd}
Vin vin 0 {vdd}
Ven_in en_in 0 PWL(0 {vdd} 5u {vdd} 5.001u 0 30u 0 30.001u {vdd} 40u {vdd} 40.001u 0)
Xinv en_in 0 0 vin vin en sky130_fd_sc_hd__inv_2
Xdut vblk 0 en vbn vbp ldo_bias
Cn vbn 0 4p
Cp vbp 0 4p
XMn dn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0
XMp dp vbp vblk vblk sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0
Vmn dn 0 0.6
Vmp dp 0 0.6

.control
set num_threads=1
save i(Vblk) i(Vmn) i(Vmp) v(en) v(xdut.x)
tran 10n 60u 0 20n
let ivin = -i(Vblk)
let in = -i(Vmn)
let ip = i(Vmp)
let ipd = -1
let iblk = -1
let iun = -1
let iup = -1
let tre = -1
let trs = -1
let xon = -1
* powered down before the first enable; running; the unit readers' own current is in Vmp, not Vblk
meas tran ipd avg ivin from=1u to=4.9u
meas tran iblk avg ivin from=25u to=29u
meas tran iun avg in from=25u to=29u
meas tran iup avg ip from=25u to=29u
meas tran xon find v(xdut.x) at=29u
* restart: second enable at 40 us
meas tran tre when v(en)=0.9 rise=2
meas tran trs when in={0.9*iun} rise=last
let ok = ipd gt -1 and iblk gt 0 and iun gt 0 and iup gt 0 and tre gt 0 and trs gt tre
if ok
  let ipd_na = ipd*1e9
  let i_vin_ua = (iblk - iup)*1e6
  let i_unit_n_ua = iun*1e6
  let i_unit_p_ua = iup*1e6
  let x_running_v = xon
  let t_restart_us = (trs - tre)*1e6
  print ipd_na i_vin_ua i_unit_n_ua i_unit_p_ua x_running_v t_restart_us
end
.endc
.end
