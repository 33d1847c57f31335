* stability: loop gain at three breaks, Middlebrook's double injection at each
* VFB is the main loop alone, VOUT into Cc the compensation loop alone, and the OTA output into the CS
* gate carries both. The worst margin of the three is the figure. A break whose loop gain stays below
* 0 dB at every frequency closes no loop there and is reported as such.
.include "$ROOT/benches/ac_loop.spice"

Vin vin 0 {vdd}
Vref vrefs 0 {vref}

* VFB
Xfv vin vrefs fva fvb c1 c1 k1 k1 loop
Vfv fvb fva dc 0 ac 1
Xfi vin vrefs fia fib c2 c2 k2 k2 loop
Vfi fib fia dc 0
Ifi 0 fib dc 0 ac 1

* OTA output to CS gate
Xcv vin vrefs f3 f3 cva cvb k3 k3 loop
Vcv cvb cva dc 0 ac 1
Xci vin vrefs f4 f4 cia cib k4 k4 loop
Vci cib cia dc 0
Ici 0 cib dc 0 ac 1

* VOUT to Cc
Xkv vin vrefs f5 f5 c5 c5 kva kvb loop
Vkv kvb kva dc 0 ac 1
Xki vin vrefs f6 f6 c6 c6 kia kib loop
Vki kib kia dc 0
Iki 0 kib dc 0 ac 1

.control
set num_threads=1
save v(fva) v(fvb) i(vfi) v(cva) v(cvb) i(vci) v(kva) v(kvb) i(vki) v(xfv.vout)

* the operating point must regulate, within 3% of 1.200 V, or no figure
op
ac dec 40 100 1g
let vout_dc = op1.v(xfv.vout)
echo "vout_dc = $&vout_dc"

* T = (Tv Ti - 1) / (Tv + Ti + 2)
let tv = -v(fva)/v(fvb)
let ti = i(vfi)/(1 - i(vfi))
let t_vfb = (tv*ti - 1)/(tv + ti + 2)
let tv = -v(cva)/v(cvb)
let ti = i(vci)/(1 - i(vci))
let t_cs = (tv*ti - 1)/(tv + ti + 2)
let tv = -v(kva)/v(kvb)
let ti = i(vki)/(1 - i(vki))
let t_cc = (tv*ti - 1)/(tv + ti + 2)
let db_vfb = db(t_vfb)
let db_cs = db(t_cs)
let db_cc = db(t_cc)
let ph_vfb = 180/pi*cph(t_vfb)
let ph_cs = 180/pi*cph(t_cs)
let ph_cc = 180/pi*cph(t_cc)

* the main loop and the CS-gate break must cross 0 dB; the Cc loop may stay below it at heavy load
let cc_peak_db = vecmax(db_cc)
echo "cc_peak_db = $&cc_peak_db"
let fc_vfb = -1
let fc_cs = -1
let fc_cc = -1
meas ac fc_vfb when db_vfb=0 fall=last
meas ac fc_cs when db_cs=0 fall=last
if cc_peak_db > 0
  meas ac fc_cc when db_cc=0 fall=last
end
meas ac loop_gain_10k_db find db_vfb at=1e4
echo "loop_gain_10k_db = $&loop_gain_10k_db"

* margin at each crossing, folded into (-180, 180]
let cc_ok = (cc_peak_db le 0) + (fc_cc gt 0)
if fc_vfb > 0 & fc_cs > 0 & cc_ok > 0 & abs(vout_dc - 1.2) < 0.036
  meas ac phase_vfb find ph_vfb at=fc_vfb
  meas ac phase_cs find ph_cs at=fc_cs
  let pm_vfb = 180 + phase_vfb
  let pm_cs = 180 + phase_cs
  let pm_cc = 180
  if fc_cc > 0
    meas ac phase_cc find ph_cc at=fc_cc
    let pm_cc = 180 + phase_cc
  end
  let pm = vector(3)
  let pm[0] = pm_vfb
  let pm[1] = pm_cs
  let pm[2] = pm_cc
  let k = 0
  while k < 3
    while pm[k] > 180
      let pm[k] = pm[k] - 360
    end
    while pm[k] <= -180
      let pm[k] = pm[k] + 360
    end
    let k = k + 1
  end
  let pm_vfb_deg = pm[0]
  let pm_cs_deg = pm[1]
  let pm_cc_deg = pm[2]
  let pm_deg = vecmin(pm)
  let fc_vfb_khz = fc_vfb/1e3
  let fc_cs_khz = fc_cs/1e3
  let fc_cc_khz = fc_cc/1e3
  echo "pm_deg = $&pm_deg"
  echo "pm_vfb_deg = $&pm_vfb_deg"
  echo "pm_cs_deg = $&pm_cs_deg"
  echo "fc_vfb_khz = $&fc_vfb_khz"
  echo "fc_cs_khz = $&fc_cs_khz"
  if fc_cc > 0
    echo "pm_cc_deg = $&pm_cc_deg"
    echo "fc_cc_khz = $&fc_cc_khz"
  end
end
.endc
.end
