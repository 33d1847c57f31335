* stability: loop gain at four breaks, Middlebrook's double injection at each
* VFB is the main loop alone, VOUT into Cc the compensation loop alone, the OTA output into the CS gate
* carries both, and PG into the load-tracking copy's gate opens the local loop CSO, PG, copy. The worst
* margin is the figure. The Cc and copy breaks are high-pass (their phase starts near +90 degrees) and
* may stay below 0 dB at every frequency, where they close no loop; they are reported as such. Phase is
* continuous from 100 Hz and is not folded downwards, so a loop that passes -180 degrees before it
* crosses 0 dB reads a negative margin. A phase above +180 degrees at the crossover (a high-pass break
* whose phase rose through +180 at a gain peak) is the same angle less 360 degrees, and is read so. The
* margin is the phase's distance from +-180 degrees, so a crossover at +150 degrees reads 30, not 330.
.include "$ROOT/benches/ac_loop.spice"

Vin vin 0 {vdd}
Vref vrefs 0 {vref}

* VFB
Xfv vin vrefs fva fvb c1 c1 k1 k1 t1 t1 loop
Vfv fvb fva dc 0 ac 1
Xfi vin vrefs fia fib c2 c2 k2 k2 t2 t2 loop
Vfi fib fia dc 0
Ifi 0 fib dc 0 ac 1

* OTA output to CS gate
Xcv vin vrefs f3 f3 cva cvb k3 k3 t3 t3 loop
Vcv cvb cva dc 0 ac 1
Xci vin vrefs f4 f4 cia cib k4 k4 t4 t4 loop
Vci cib cia dc 0
Ici 0 cib dc 0 ac 1

* VOUT to Cc
Xkv vin vrefs f5 f5 c5 c5 kva kvb t5 t5 loop
Vkv kvb kva dc 0 ac 1
Xki vin vrefs f6 f6 c6 c6 kia kib t6 t6 loop
Vki kib kia dc 0
Iki 0 kib dc 0 ac 1

* PG to the copy's gate
Xtv vin vrefs f7 f7 c7 c7 k7 k7 tva tvb loop
Vtv tvb tva dc 0 ac 1
Xti vin vrefs f8 f8 c8 c8 k8 k8 tia tib loop
Vti tib tia dc 0
Iti 0 tib dc 0 ac 1

.control
set num_threads=1
save v(fva) v(fvb) i(vfi) v(cva) v(cvb) i(vci) v(kva) v(kvb) i(vki) v(tva) v(tvb) i(vti) v(xfv.vout)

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
let tv = -v(tva)/v(tvb)
let ti = i(vti)/(1 - i(vti))
let t_tg = (tv*ti - 1)/(tv + ti + 2)
let db_vfb = db(t_vfb)
let db_cs = db(t_cs)
let db_cc = db(t_cc)
let db_tg = db(t_tg)
let ph_vfb = 180/pi*cph(t_vfb)
let ph_cs = 180/pi*cph(t_cs)
let ph_cc = 180/pi*cph(t_cc)
let ph_tg = 180/pi*cph(t_tg)

* the main loop and the CS-gate break must cross 0 dB
let cc_peak_db = vecmax(db_cc)
let tg_peak_db = vecmax(db_tg)
echo "cc_peak_db = $&cc_peak_db"
echo "tg_peak_db = $&tg_peak_db"
let fc_vfb = -1
let fc_cs = -1
let fc_cc = -1
let fc_tg = -1
meas ac fc_vfb when db_vfb=0 fall=last
meas ac fc_cs when db_cs=0 fall=last
if cc_peak_db > 0
  meas ac fc_cc when db_cc=0 fall=last
end
if tg_peak_db > 0
  meas ac fc_tg when db_tg=0 fall=last
end
meas ac loop_gain_10k_db find db_vfb at=1e4
echo "loop_gain_10k_db = $&loop_gain_10k_db"

let cc_ok = (cc_peak_db le 0) + (fc_cc gt 0)
let tg_ok = (tg_peak_db le 0) + (fc_tg gt 0)
if fc_vfb > 0 & fc_cs > 0 & cc_ok > 0 & tg_ok > 0 & abs(vout_dc - 1.2) < 0.036
  meas ac phase_vfb find ph_vfb at=fc_vfb
  let phase_vfb = phase_vfb - 360*(phase_vfb gt 180)
  meas ac phase_cs find ph_cs at=fc_cs
  let phase_cs = phase_cs - 360*(phase_cs gt 180)
  let pm_vfb_deg = 180 - abs(phase_vfb)
  let pm_cs_deg = 180 - abs(phase_cs)
  let pm_deg = min(pm_vfb_deg, pm_cs_deg)
  let fc_vfb_khz = fc_vfb/1e3
  let fc_cs_khz = fc_cs/1e3
  echo "pm_vfb_deg = $&pm_vfb_deg"
  echo "pm_cs_deg = $&pm_cs_deg"
  echo "fc_vfb_khz = $&fc_vfb_khz"
  echo "fc_cs_khz = $&fc_cs_khz"
  if fc_cc > 0
    meas ac phase_cc find ph_cc at=fc_cc
    let phase_cc = phase_cc - 360*(phase_cc gt 180)
    let pm_cc_deg = 180 - abs(phase_cc)
    let pm_deg = min(pm_deg, pm_cc_deg)
    let fc_cc_khz = fc_cc/1e3
    echo "pm_cc_deg = $&pm_cc_deg"
    echo "fc_cc_khz = $&fc_cc_khz"
  end
  if fc_tg > 0
    meas ac phase_tg find ph_tg at=fc_tg
    let phase_tg = phase_tg - 360*(phase_tg gt 180)
    let pm_tg_deg = 180 - abs(phase_tg)
    let pm_deg = min(pm_deg, pm_tg_deg)
    let fc_tg_khz = fc_tg/1e3
    echo "pm_tg_deg = $&pm_tg_deg"
    echo "fc_tg_khz = $&fc_tg_khz"
  end
  echo "pm_deg = $&pm_deg"
end
.endc
.end
