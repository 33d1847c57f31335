* ldo_buf: gate buffer between the error amplifier and the pass device
.subckt ldo_buf VIN VSS IN PG LOOP_EN VBN VBP SENSE
* common-source stage
* resistor load: low gain, wide band, output swings up to VIN
XM1 CSO IN CSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 nrd=0.007 nrs=0.007 $ wide: gate near the mirror level
XM2 CSS LOOP_EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=4 ad=11.6 as=11.6 pd=81.16 ps=81.16 nrd=0.0035 nrs=0.0035 $ cut while loop_en low; 40 um: about 5 mV at ss, -40 C, 5 mA, where 10 um dropped 27 mV of the CS device's headroom
XR1 VIN CSO VSS sky130_fd_pr__res_high_po w=0.69 l=20 $ about 10 kohm: the CS stage takes about 80 uA at typical, 50 uA load

* source follower
* W/L 1200 keeps PG down to 0.65 V at its bias, ss, -40 C, with the CS stage at its floor; body tied to its source.
* L = 0.5, not 0.35: at ff, 125 C the shorter device leaks 30 uA with its gate 0.1 V above PG.
XM4 FD CSO PG PG sky130_fd_pr__pfet_01v8_lvt L=0.5 W=600 nf=60 ad=89.9 as=89.9 pd=641.58 ps=641.58 nrd=0.00023 nrs=0.00023
* bias 20 units, half the first cut's: the follower's VSG is smaller, so CSO sits higher under the same PG and
* the CS device is less deep in triode at ss, -40 C, 5 mA; the quiescent current falls by about 20 uA.
XM5 PG VBP VIN VIN sky130_fd_pr__pfet_01v8 L=2 W=80 nf=20 ad=12.76 as=12.76 pd=94.38 ps=94.38 nrd=0.00176 nrs=0.00176 $ 20 units pull-up
XM6 FD VBN VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=80 nf=40 ad=12.18 as=12.18 pd=96.18 ps=96.18 nrd=0.00176 nrs=0.00176 $ 40 units: PG falls no faster than its pull-up lifts it

* load tracking
* A 1:60 copy of the pass device feeds CSO. Above about 0.5 mA its gm, times the follower's gain, outweighs
* the CS resistor, so the gain from the amplifier's output to PG falls as the load rises and the
* compensation loop's crossover stays below the PG and CSO poles at 5 mA. Its gate (SENSE) is PG in the
* macro; the port lets the stability bench open the local loop CSO, PG, copy.
XMtr CSO SENSE VIN VIN sky130_fd_pr__pfet_01v8 L=0.17 W=200 nf=20 ad=58 as=58 pd=411.6 ps=411.6

* off state
XM7 CSO LOOP_EN VIN VIN sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 $ follower gate to VIN
XM8 PG LOOP_EN VIN VIN sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=2 ad=2.9 as=2.9 pd=22.9 ps=22.9 nrd=0.007 nrs=0.007 $ keeper: holds PG at VIN against the follower's leakage at ff, 125 C

* wire loads
Cw_cso CSO VSS 20f
Cw_fd FD VSS 20f
.ends
