* ac_loop: the regulation loop for small-signal benches, clock parked in phase 1
* Each SC resistor is its R_eq = T/C1 (1 us / 0.29 pF) beside the real MIM divider. FBA/FBB,
* CSA/CSB, CCA/CCB and TGA/TGB are the two sides of VFB, of the OTA output into the CS gate, of VOUT
* into Cc and of PG into the load-tracking copy's gate, for breaking the loop; a closed loop joins
* each pair.
.param req = 3.45meg

.subckt loop VIN VREFS FBA FBB CSA CSB CCA CCB TGA TGB
Rref VREFS VREF 10k
Xbias VIN 0 VIN VBN VBP ldo_bias
Xota VIN 0 VREF FBB CSA CCB VBN VBP 0 ldo_ota
Xsc VIN 0 VOUT FBA VREF 0 VIN 0 VIN 0 0 VIN 0 VIN ldo_scnet
R1 VOUT FBA {req}
R2 FBA 0 {req}
Xbuf VIN 0 CSB PG VIN VBN VBP TGB ldo_buf
Xpass VIN PG VOUT ldo_pass
Bload VOUT 0 I={iload}*min(1, max(V(VOUT), 0)/0.1)
Cload VOUT 0 100p
Vcc VOUT CCA dc 0
Vtg PG TGA dc 0
.ends
