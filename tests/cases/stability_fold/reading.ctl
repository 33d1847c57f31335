* stability bench's reading of its four breaks, repeated from it line for line
* The bench cannot source this file: ngspice's source makes the sourced file the current circuit, and the
* bench's circuit would be gone for any analysis after it. The unit test checks every line against the
* bench. Each case deck gives t_vfb, t_cs, t_cc, t_tg and vout_dc, then sources this.
.control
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
