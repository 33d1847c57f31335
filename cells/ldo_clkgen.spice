* ldo_clkgen: two-phase non-overlapping clock with early phases, parked in phase 1
.subckt ldo_clkgen VIN VSS CLK SC_RUN PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB
* run latch, transparent while CLK is high
* all logic minimum size
XNrun_in run_in_bar SC_RUN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0
XPrun_in run_in_bar SC_RUN VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0
XNseta set_bar CLK set_stack VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0
XNsetb set_stack SC_RUN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0
XPseta set_bar CLK VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0
XPsetb set_bar SC_RUN VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0
XNreseta reset_bar CLK reset_stack VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0
XNresetb reset_stack run_in_bar VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0
XPreseta reset_bar CLK VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0
XPresetb reset_bar run_in_bar VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0
XNlatcha run set_bar latch_stack VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0
XNlatchb latch_stack run_bar VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0
XPlatcha run set_bar VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0
XPlatchb run run_bar VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0
XNlatchba run_bar reset_bar latchb_stack VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0
XNlatchbb latchb_stack run VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0
XPlatchba run_bar reset_bar VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0
XPlatchbb run_bar run VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0
* phase-2 request: CLK low while running
XNrequesta request CLK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0
XNrequestb request run_bar VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0
XPrequesta request_stack CLK VIN VIN sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0
XPrequestb request run_bar request_stack VIN sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0
XNrequest request_bar request VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0
XPrequest request_bar request VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0
* cross-coupled start gates, fed back from the outputs
XNstart1a start1 request VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0
XNstart1b start1 PH2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0
XPstart1a start1_stack request VIN VIN sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0
XPstart1b start1 PH2 start1_stack VIN sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0
XNstart2a start2 request_bar VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0
XNstart2b start2 PH1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0
XPstart2a start2_stack request_bar VIN VIN sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0
XPstart2b start2 PH1 start2_stack VIN sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0
* phase 1 delay chain
XNdelay1_1 delay1_1 start1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 $ long L: about 2 ns a stage at ff, -40 C
XPdelay1_1 delay1_1 start1 VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0
XNdelay1_2 delay1_2 delay1_1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0
XPdelay1_2 delay1_2 delay1_1 VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0
XNdelay1_3 delay1_3 delay1_2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0
XPdelay1_3 delay1_3 delay1_2 VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0
XNdelay1_4 delay1_4 delay1_3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0
XPdelay1_4 delay1_4 delay1_3 VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0
XNload1 VSS delay1_4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 $ load like a delay stage input
XPload1 VIN delay1_4 VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0
* phase 1 after three stages
XNlate1 PH1 delay1_3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0
XPlate1 PH1 delay1_3 VIN VIN sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0
XNlate1b PH1B PH1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0
XPlate1b PH1B PH1 VIN VIN sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0
* early phase 1: on a stage after, off a stage before phase 1
XNearly1ba PH1EB delay1_2 early1b_stack VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0
XNearly1bb early1b_stack delay1_4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0
XPearly1ba PH1EB delay1_2 VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0
XPearly1bb PH1EB delay1_4 VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0
XNearly1 PH1E PH1EB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0
XPearly1 PH1E PH1EB VIN VIN sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0
* phase 2 delay chain
XNdelay2_1 delay2_1 start2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 $ long L: about 2 ns a stage at ff, -40 C
XPdelay2_1 delay2_1 start2 VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0
XNdelay2_2 delay2_2 delay2_1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0
XPdelay2_2 delay2_2 delay2_1 VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0
XNdelay2_3 delay2_3 delay2_2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0
XPdelay2_3 delay2_3 delay2_2 VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0
XNdelay2_4 delay2_4 delay2_3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0
XPdelay2_4 delay2_4 delay2_3 VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0
XNload2 VSS delay2_4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 $ load like a delay stage input
XPload2 VIN delay2_4 VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0
* phase 2 after three stages
XNlate2 PH2 delay2_3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0
XPlate2 PH2 delay2_3 VIN VIN sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0
XNlate2b PH2B PH2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0
XPlate2b PH2B PH2 VIN VIN sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0
* early phase 2: on a stage after, off a stage before phase 2
XNearly2ba PH2EB delay2_2 early2b_stack VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0
XNearly2bb early2b_stack delay2_4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0
XPearly2ba PH2EB delay2_2 VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0
XPearly2bb PH2EB delay2_4 VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0
XNearly2 PH2E PH2EB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0
XPearly2 PH2E PH2EB VIN VIN sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0
* output wire loads (estimate)
Cwire_PH1 PH1 VSS 5f
Cwire_PH1B PH1B VSS 5f
Cwire_PH1E PH1E VSS 5f
Cwire_PH1EB PH1EB VSS 5f
Cwire_PH2 PH2 VSS 5f
Cwire_PH2B PH2B VSS 5f
Cwire_PH2E PH2E VSS 5f
Cwire_PH2EB PH2EB VSS 5f
.ends ldo_clkgen
