* bias_start: beta multiplier start-up, BIAS_EN rising and slow VIN ramp
* case a: VIN steady, BIAS_EN rises at 5 us
Vina vina 0 {vdd}
Vena_in ena_in 0 PWL(0 {vdd} 5u {vdd} 5.001u 0)
Xinva ena_in 0 0 vina vina ena sky130_fd_sc_hd__inv_2
Xa vina 0 ena vbna vbpa ldo_bias
Cna vbna 0 4p
Cpa vbpa 0 4p
XMna dna vbna 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0
XMpa dpa vbpa vina vina sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0
Vmna dna 0 0.6
Vmpa dpa 0 0.6

* case b: VIN ramps 0 to vdd in 100 us, BIAS_EN follows VIN
Vinb vinb 0 PWL(0 0 100u {vdd})
Venb_in enb_in 0 0
Xinvb enb_in 0 0 vinb vinb enb sky130_fd_sc_hd__inv_2
Xb vinb 0 enb vbnb vbpb ldo_bias
Cnb vbnb 0 4p
Cpb vbpb 0 4p
XMnb dnb vbnb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0
XMpb dpb vbpb vinb vinb sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0
Vmnb dnb 0 0.6
Vmpb dpb 0 0.6

.control
set num_threads=1
save v(ena) v(vinb) i(Vmna) i(Vmpa) i(Vmnb) i(Vmpb)
tran 10n 120u 0 20n
* no figures from a run that stopped early: ngspice's measures read a window past its end as 0
let t_last = time[length(time) - 1]
if t_last < 120u - 1n
  echo "run ended at $&t_last s, before 120u: no figures"
  quit
end
let vdd = v(vinb)[length(v(vinb)) - 1]
let ina = -i(Vmna)
let ipa = i(Vmpa)
let inb = -i(Vmnb)
let ipb = i(Vmpb)
let last = length(ina) - 1
let fna = ina[last]
let fpa = ipa[last]
let fnb = inb[last]
let fpb = ipb[last]
let na_err = abs(ina/fna - 1)
let pa_err = abs(ipa/fpa - 1)
let nb_err = abs(inb/fnb - 1)
let pb_err = abs(ipb/fpb - 1)
let tref_a = -1
let tref_b = -1
let tna = -1
let tpa = -1
let tnb = -1
let tpb = -1
meas tran tref_a when v(ena)={vdd/2} rise=1
meas tran tref_b when v(vinb)={0.95*vdd} rise=1
meas tran tna when na_err=0.1 cross=last
meas tran tpa when pa_err=0.1 cross=last
meas tran tnb when nb_err=0.1 cross=last
meas tran tpb when pb_err=0.1 cross=last
echo "final unit currents (A): a $&fna $&fpa, b $&fnb $&fpb"
let ok = tref_a gt 0 and tref_b gt 0 and tna gt 0 and tpa gt 0 and tnb gt 0 and tpb gt 0
let ok = ok and fna gt 0.2e-6 and fpa gt 0.2e-6 and fnb gt 0.2e-6 and fpb gt 0.2e-6
* case a: from BIAS_EN at VIN/2; case b: from VIN at 95%, not before it
let ta = tna - tref_a
if tpa - tref_a > ta
  let ta = tpa - tref_a
end
let tb = tnb - tref_b
if tpb - tref_b > tb
  let tb = tpb - tref_b
end
if tb < 0
  let tb = 0
end
let t_start_us = ta*1e6
if tb > ta
  let t_start_us = tb*1e6
end
echo "case a $&ta s, case b $&tb s"
if ok
  print t_start_us
end
.endc
.end
