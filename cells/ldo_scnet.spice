* ldo_scnet: switched-capacitor feedback divider VOUT:VFB = 2:1 with MIM divider and precharge
.subckt ldo_scnet VIN VSS VOUT VFB VREF PRE PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB
* C1 (VOUT-VFB resistor): 2 units of 150 fF, top plate c0 faces VFB
XC1a top bottom1 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XC1b top bottom1 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
* C2 (VFB-VSS resistor): 2 units
* C1 and C2 share the top plate node: floating, it settles at VOUT/2 before it meets VFB
XC2a top bottom2 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XC2b top bottom2 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
* Ctop (VOUT-VFB): 4 units = 2 C1, each stair 2/3 of the last
XCtopa VFB VOUT sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCtopb VFB VOUT sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCtopc VFB VOUT sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCtopd VFB VOUT sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
* Cbot (VFB-VSS): 4 units
XCbota VFB VSS sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCbotb VFB VSS sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCbotc VFB VSS sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCbotd VFB VSS sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
* VREF local decoupling: 4 units hold VREF while the bottoms reset
XCrefa VREF VSS sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCrefb VREF VSS sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCrefc VREF VSS sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCrefd VREF VSS sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
* phase 1 reset; early phases sit inside their phase: top closes last, opens first
* switches at 0.6 V: lvt N, since a 01v8 N at 0.6 V has no overdrive at ss, -40 C
* top switches: minimum transmission gates, equal N and P overlap charge
XMreset_top_n top PH1E VREF VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0
XMreset_top_p top PH1EB VREF VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0
XMreset_bottom1n bottom1 PH1 VREF VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0
XMreset_bottom1p bottom1 PH1B VREF VIN sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 $ P half: bottom1 falls as fast as bottom2 rises, small VREF kick
XMreset_bottom2 bottom2 PH1 VREF VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0
* phase 2 transfer
* top gate like the reset one: their charges cancel per cycle
XMtransfer_top_n top PH2E VFB VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0
XMtransfer_top_p top PH2EB VFB VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0
XMtransfer_bottom1p bottom1 PH2B VOUT VIN sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 $ settles 0.6 V within one clock stage, before the top closes
XMtransfer_bottom1n bottom1 PH2 VOUT VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 $ VOUT near 0 at wake-up
XMtransfer_bottom2 bottom2 PH2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 $ VIN drive: as fast as bottom1
* precharge VFB to VREF, minimum size
XMpre_n VFB PRE VREF VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0
XMpre_p VFB pre_bar VREF VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0
XMpre_bar_n pre_bar PRE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0
XMpre_bar_p pre_bar PRE VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0
* no wire-load estimates: the drawn block's extraction carries its wiring (layout/ldo_scnet.tcl)
* 20 dummy MIM units ring the array, both plates on VSS; shorted, they are not instances here
.ends ldo_scnet
