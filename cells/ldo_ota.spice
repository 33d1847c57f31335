* ldo_ota: error amplifier with the loop's indirect compensation
.subckt ldo_ota VIN VSS INP INN OUT VOUT VBN VBP PRE
* tail
* 4 uA: the 60 pF output node slews at 0.07 V/us; the preset (below) leaves OUT near its RUN level, so wake-up needs no long slew
XMT TAIL VBP VIN VIN sky130_fd_pr__pfet_01v8 L=2 W=16 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32

* input pair
* lvt for CM headroom at 1.62 V, ss, -40 C. W/L = 0.5 puts it in strong inversion, so its gm is a quarter
* of the mirror's and the Cc branch (1/gm of the mirror) stays well above the main crossover.
* 72 um2 a half for the offset budget of 8 mV at 3 sigma. The kit's matching constants (continuous
* models, matching constants) are 10.89 mV um for the lvt PMOS threshold and 3.356 mV um for the NMOS,
* so each half has 1.28 mV at 1 sigma. A threshold step moves the input offset by 0.65 to 0.79 of itself
* in a pair half and by 1.4 to 2.2 in a mirror device (operating-point sensitivities over the corners),
* so the pair adds 3.5 to 4.3 mV and the mirror 5.7 to 6.8 mV at 3 sigma: 7.1 to 7.8 mV in all, where
* the old 32 um2 halves gave 8.6 to 8.8 mV.
XM1 MIR INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt L=12 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2 OUT INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt L=12 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* mirror load, split length
* Cc enters the inner node of the diode side, a low-impedance point that needs no bias of its own, so
* no current enters the mirror node through one device and leaves through another
XM3a MIR MIR X3 VSS sky130_fd_pr__nfet_01v8 L=2 W=16 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
XM3b X3 MIR VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=16 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
XM4a OUT MIR X4 VSS sky130_fd_pr__nfet_01v8 L=2 W=16 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
XM4b X4 MIR VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=16 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16

* compensation
* Cc 4 pF and the 60 pF at OUT set the compensation loop's gain; see the pole table in the design notes
XCC VOUT X3 sky130_fd_pr__cap_mim_m3_1 W=44.7 L=44.7
XCO VSS OUT VSS VSS sky130_fd_pr__nfet_01v8_lvt L=20 W=360 nf=18 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0

* preset
* While PRE is high, 20 uA from XM10 flows into a diode-connected copy of the CS device (XM12, twice its
* width), so OUT waits where the CS stage would run 10 uA with the pass device still off (PG within about
* 0.1 V of VIN at every corner), instead of at a rail, and RUN starts without a long slew of the 60 pF
* node. The switch XM9 lies in the diode's source, at VSS: in its drain it could not pass 0.7 V at ss,
* -40 C from a 1.62 V gate, and OUT ran on to 0.94 V (see the design notes).
XM10 PSRC VBP VIN VIN sky130_fd_pr__pfet_01v8 L=2 W=80 nf=20 ad=12.18 as=12.18 pd=90.9 ps=90.9 nrd=0.00175 nrs=0.00175 $ 20 units
XM11 PSRC PREB OUT VIN sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 $ L = 0.5: at L = 0.15 its off-leakage at ff, 125 C halved the gain at OUT
XM12 OUT OUT CLAMP VSS sky130_fd_pr__nfet_01v8 L=0.5 W=40 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 nrd=0.0035 nrs=0.0035 $ twice the CS device
XM9 CLAMP PRE VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.035 nrs=0.035 $ L = 0.5: its off-leakage at ff, 125 C would load OUT through XM12
XM13 PREB PRE VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.33 nrs=0.33
XM14 PREB PRE VIN VIN sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.17 nrs=0.17

* no wire-load estimates: the drawn block's extraction carries its wiring (layout/ldo_ota.tcl)
* dummies: one pair half at each end of the input pair (all on TAIL) and one mirror half at each end of
* the mirror (all on VSS); shorted, they are not instances here
.ends
