* ldo_pass: pass device
.subckt ldo_pass VIN PG VOUT
* 12000 um at L = 0.17 (1200 fingers of 10 um): 5.3 mA at PG = 0.65 V, VIN = 1.62 V, ss, -40 C.
* L = 0.17, not 0.15: off-leakage at ff, 125 C, 1.98 V falls from 170 to 13 uA, well below the 50 uA load.
XM1 VOUT PG VIN VIN sky130_fd_pr__pfet_01v8 L=0.17 W=12000 nf=1200 ad=1742.9 as=1742.9 pd=12368.58 ps=12368.58 nrd=1e-05 nrs=1e-05
* PG wire over the array, VOUT and VIN straps
Cw_pg PG VIN 100f
.ends
