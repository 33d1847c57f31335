* scnet_ratio: the SC divider's settled VFB / VOUT with VOUT held at 1.0 V, 20 clocks after precharge
* VOUT sits off the 1.2 V target, so VFB has to move from VREF (0.6 V) to VOUT x C1 / (C1 + C2) = 0.5 V.
* One C1 unit wired to C2's node moves the end point toward 0.25, one C2 unit on C1's toward 0.75.

Vin vin 0 {vdd}
Vref vref_src 0 {vref}
Rref vref_src vref 10k

* VOUT: 1.0 V through 100 ohm, with the macro's 100 pF output capacitor
Vout vout_src 0 1.0
Rout vout_src vout 100
Cout vout 0 100p

* VFB's next stage: the error amplifier's input device, its channel at VIN
Xload vin vfb vin vin sky130_fd_pr__pfet_01v8_lvt L=2 W=16 nf=2

* 1 us clock: precharge with phase 1 parked until 2 us, then phase 1 at k, phase 2 at k + 0.5 us,
* each 0.45 us long, the early phases 0.05 us inside their own; every phase through a kit inverter
* and its complement through a second one
Vpre pre_n 0 PWL(0 0 2u 0 2.001u {vdd})
Vph1 ph1_n 0 PULSE(0 {vdd} 2.45u 1n 1n 0.549u 1u)
Vph1e ph1e_n 0 PULSE(0 {vdd} 2.40u 1n 1n 0.649u 1u)
Vph2 ph2_n 0 PULSE({vdd} 0 2.50u 1n 1n 0.449u 1u)
Vph2e ph2e_n 0 PULSE({vdd} 0 2.55u 1n 1n 0.349u 1u)
Xipre pre_n 0 0 vin vin pre sky130_fd_sc_hd__inv_1
Xiph1 ph1_n 0 0 vin vin ph1 sky130_fd_sc_hd__inv_1
Xiph1b ph1 0 0 vin vin ph1b sky130_fd_sc_hd__inv_1
Xiph1e ph1e_n 0 0 vin vin ph1e sky130_fd_sc_hd__inv_1
Xiph1eb ph1e 0 0 vin vin ph1eb sky130_fd_sc_hd__inv_1
Xiph2 ph2_n 0 0 vin vin ph2 sky130_fd_sc_hd__inv_1
Xiph2b ph2 0 0 vin vin ph2b sky130_fd_sc_hd__inv_1
Xiph2e ph2e_n 0 0 vin vin ph2e sky130_fd_sc_hd__inv_1
Xiph2eb ph2e 0 0 vin vin ph2eb sky130_fd_sc_hd__inv_1

Xdut vin 0 vout vfb vref pre ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb ldo_scnet

.control
set num_threads=1
save v(vfb) v(vout)
tran 2n 22u
* no figures from a run that stopped early: ngspice's measures read a window past its end as 0
let t_last = time[length(time) - 1]
if t_last < 22u - 1n
  echo "run ended at $&t_last s, before 22u: no figures"
  quit
end
* in the last phase 1, with VFB isolated from the top plates
meas tran vfb_end find v(vfb) at=21.3u
meas tran vout_end find v(vout) at=21.3u
let ratio = vfb_end/vout_end
echo "vfb = $&vfb_end"
echo "ratio = $&ratio"
.endc
.end
