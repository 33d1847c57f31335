* ldo_pass: pass device
.subckt ldo_pass VIN PG VOUT
* 6000 um at L = 0.15 (600 fingers of 10 um): 5.2 mA at PG = 0.65 V, VIN = 1.62 V, ss, -40 C
XM1 VOUT PG VIN VIN sky130_fd_pr__pfet_01v8 L=0.15 W=6000 nf=600 ad=872.9 as=872.9 pd=6194.58 ps=6194.58 nrd=2e-05 nrs=2e-05
* PG wire over the array, VOUT and VIN straps
Cw_pg PG VIN 100f
.ends
