* stability: loop gain at VFB and between the error amplifier and the CS stage
* Middlebrook's double injection at two points: VFB, and the OTA output into the CS gate, which
* both the main loop and the Cc loop pass through. The worse margin is the figure.
.include "$ROOT/benches/ac_loop.spice"

Vin vin 0 {vdd}
Vref vrefs 0 {vref}

* VFB break: voltage and current injection
Xfv vin vrefs fva fvb cva cva loop
Vfv fvb fva dc 0 ac 1
Xfi vin vrefs fia fib cia cia loop
Vfi fib fia dc 0
Ifi 0 fib dc 0 ac 1

* OTA output to CS gate break
Xcv vin vrefs fcv fcv cva2 cvb2 loop
Vcv cvb2 cva2 dc 0 ac 1
Xci vin vrefs fci fci cia2 cib2 loop
Vci cib2 cia2 dc 0
Ici 0 cib2 dc 0 ac 1

.control
set num_threads=1
save v(fva) v(fvb) i(vfi) v(cva2) v(cvb2) i(vci) v(xfv.vout) v(xcv.vout)

* both operating points must regulate, within 3% of 1.200 V, or no figure
op
ac dec 40 100 1g
let vout_fb = op1.v(xfv.vout)
let vout_cs = op1.v(xcv.vout)
echo "vout_dc_vfb = $&vout_fb"
echo "vout_dc_cs = $&vout_cs"
let regulating = (abs(vout_fb - 1.2) lt 0.036)*(abs(vout_cs - 1.2) lt 0.036)

* T = (Tv Ti - 1) / (Tv + Ti + 2)
let tv = -v(fva)/v(fvb)
let iab = -i(vfi)
let ti = -iab/(1 + iab)
let tf = (tv*ti - 1)/(tv + ti + 2)
let tv2 = -v(cva2)/v(cvb2)
let iab2 = -i(vci)
let ti2 = -iab2/(1 + iab2)
let tc = (tv2*ti2 - 1)/(tv2 + ti2 + 2)

let tf_db = db(tf)
let tf_ph = 180/pi*cph(tf)
let tc_db = db(tc)
let tc_ph = 180/pi*cph(tc)
let fc_vfb = -1
let fc_cs = -1
meas ac fc_vfb when tf_db=0 fall=last
meas ac fc_cs when tc_db=0 fall=last
if fc_vfb > 0 & fc_cs > 0 & regulating > 0
  meas ac ph_vfb find tf_ph at=fc_vfb
  meas ac ph_cs find tc_ph at=fc_cs
  meas ac gain_10k_db find tc_db at=1e4
  let pm_vfb = 180 + ph_vfb
  let pm_cs = 180 + ph_cs
  let pm_deg = min(pm_vfb, pm_cs)
  let fc_vfb_khz = fc_vfb/1e3
  let fc_cs_khz = fc_cs/1e3
  echo "pm_deg = $&pm_deg"
  echo "pm_vfb_deg = $&pm_vfb"
  echo "pm_cs_deg = $&pm_cs"
  echo "fc_vfb_khz = $&fc_vfb_khz"
  echo "fc_cs_khz = $&fc_cs_khz"
  echo "loop_gain_10k_db = $&gain_10k_db"
end
.endc
.end
