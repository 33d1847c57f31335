* ldo_core: error amplifier with its compensation, and the SC feedback network
.subckt ldo_core VIN VSS VOUT VREF OUT VBN VBP PRE PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB
Xota VIN VSS VREF VFB OUT VOUT VBN VBP PRE ldo_ota
Xsc VIN VSS VOUT VFB VREF PRE PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB ldo_scnet

* wire loads
Cw_vfb VFB VSS 5f
.ends
