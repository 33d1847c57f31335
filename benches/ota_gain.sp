* ota_gain: the error amplifier's DC gain from INP (VREF's side) to OUT, in run mode (PRE low)
* INN follows OUT at DC through a large inductor and is grounded for AC by a large capacitor, so OUT
* sits at the input level (0.6 V, near the CS stage's gate voltage) and the AC gain is the open loop's.

Vin vin 0 {vdd}

* bias: 1 uA into a 4/2 diode, the bias block's unit, so that XMT (four units) carries 4 uA
Ibias vbp 0 1u
Xdiode vbp vbp vin vin sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1

* inputs: INP at VREF with the AC signal; INN held by OUT at DC only
Vinp inp 0 dc {vref} ac 1
Lfb out inn 1e9
Cfb inn 0 1

* VOUT at its regulated 1.2 V (Cc's far plate); the CS stage's gate on OUT
Vvout vout 0 1.2
Vpre pre 0 0
Ccs out 0 50f

Xdut vin 0 inp inn out vout 0 vbp pre ldo_ota

.control
set num_threads=1
op
let out_dc = v(out)
echo "out_dc = $&out_dc"
ac dec 10 0.1 100
meas ac gain_mag find vm(out) at=1
let gain_db = 20*log10(gain_mag)
echo "gain_db = $&gain_db"
.endc
.end
