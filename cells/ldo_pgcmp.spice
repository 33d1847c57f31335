* ldo_pgcmp: PGOOD comparator, xhigh_po divider, sampled PMOS StrongARM, SR latch
.subckt ldo_pgcmp VIN VSS VOUT VREF CLK CMP_EN CMP

* divider: 46 equal segments, tap 25/46 = 0.6/1.104 of VOUT, 25.2 kohm each (1.16 Mohm, 1.0 uA)
* Always connected: in power-down VOUT carries only the pass device's leakage, which the divider
* takes instead of the load. ngspice models the xhigh_po body as a behavioral source, with no noise
* and no temperature coefficient: a .noise run sees only the segments' heads.
XR01 D1 VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l=8
XR02 D2 D1 VSS sky130_fd_pr__res_xhigh_po_0p69 l=8
XR03 D3 D2 VSS sky130_fd_pr__res_xhigh_po_0p69 l=8
XR04 D4 D3 VSS sky130_fd_pr__res_xhigh_po_0p69 l=8
XR05 D5 D4 VSS sky130_fd_pr__res_xhigh_po_0p69 l=8
XR06 D6 D5 VSS sky130_fd_pr__res_xhigh_po_0p69 l=8
XR07 D7 D6 VSS sky130_fd_pr__res_xhigh_po_0p69 l=8
XR08 D8 D7 VSS sky130_fd_pr__res_xhigh_po_0p69 l=8
XR09 D9 D8 VSS sky130_fd_pr__res_xhigh_po_0p69 l=8
XR10 D10 D9 VSS sky130_fd_pr__res_xhigh_po_0p69 l=8
XR11 D11 D10 VSS sky130_fd_pr__res_xhigh_po_0p69 l=8
XR12 D12 D11 VSS sky130_fd_pr__res_xhigh_po_0p69 l=8
XR13 D13 D12 VSS sky130_fd_pr__res_xhigh_po_0p69 l=8
XR14 D14 D13 VSS sky130_fd_pr__res_xhigh_po_0p69 l=8
XR15 D15 D14 VSS sky130_fd_pr__res_xhigh_po_0p69 l=8
XR16 D16 D15 VSS sky130_fd_pr__res_xhigh_po_0p69 l=8
XR17 D17 D16 VSS sky130_fd_pr__res_xhigh_po_0p69 l=8
XR18 D18 D17 VSS sky130_fd_pr__res_xhigh_po_0p69 l=8
XR19 D19 D18 VSS sky130_fd_pr__res_xhigh_po_0p69 l=8
XR20 D20 D19 VSS sky130_fd_pr__res_xhigh_po_0p69 l=8
XR21 D21 D20 VSS sky130_fd_pr__res_xhigh_po_0p69 l=8
XR22 D22 D21 VSS sky130_fd_pr__res_xhigh_po_0p69 l=8
XR23 D23 D22 VSS sky130_fd_pr__res_xhigh_po_0p69 l=8
XR24 D24 D23 VSS sky130_fd_pr__res_xhigh_po_0p69 l=8
XR25 TAP D24 VSS sky130_fd_pr__res_xhigh_po_0p69 l=8
XR26 D26 TAP VSS sky130_fd_pr__res_xhigh_po_0p69 l=8
XR27 D27 D26 VSS sky130_fd_pr__res_xhigh_po_0p69 l=8
XR28 D28 D27 VSS sky130_fd_pr__res_xhigh_po_0p69 l=8
XR29 D29 D28 VSS sky130_fd_pr__res_xhigh_po_0p69 l=8
XR30 D30 D29 VSS sky130_fd_pr__res_xhigh_po_0p69 l=8
XR31 D31 D30 VSS sky130_fd_pr__res_xhigh_po_0p69 l=8
XR32 D32 D31 VSS sky130_fd_pr__res_xhigh_po_0p69 l=8
XR33 D33 D32 VSS sky130_fd_pr__res_xhigh_po_0p69 l=8
XR34 D34 D33 VSS sky130_fd_pr__res_xhigh_po_0p69 l=8
XR35 D35 D34 VSS sky130_fd_pr__res_xhigh_po_0p69 l=8
XR36 D36 D35 VSS sky130_fd_pr__res_xhigh_po_0p69 l=8
XR37 D37 D36 VSS sky130_fd_pr__res_xhigh_po_0p69 l=8
XR38 D38 D37 VSS sky130_fd_pr__res_xhigh_po_0p69 l=8
XR39 D39 D38 VSS sky130_fd_pr__res_xhigh_po_0p69 l=8
XR40 D40 D39 VSS sky130_fd_pr__res_xhigh_po_0p69 l=8
XR41 D41 D40 VSS sky130_fd_pr__res_xhigh_po_0p69 l=8
XR42 D42 D41 VSS sky130_fd_pr__res_xhigh_po_0p69 l=8
XR43 D43 D42 VSS sky130_fd_pr__res_xhigh_po_0p69 l=8
XR44 D44 D43 VSS sky130_fd_pr__res_xhigh_po_0p69 l=8
XR45 D45 D44 VSS sky130_fd_pr__res_xhigh_po_0p69 l=8
XR46 VOUT D45 VSS sky130_fd_pr__res_xhigh_po_0p69 l=8

* The xhigh_po model's resistance falls with the voltage across its body and reaches zero near 66 V a
* segment, so the chain has false operating points with hundreds of volts on it, which ngspice's search
* finds in a third of the mismatch seeds, nodesets or not. Every divider node, the model's body nodes
* too, is held at 0 V through the operating point and let go at the transient's first step. VOUT is held
* near 0 V with them, through the top segment's 92 ohm head; at ff, 125 C and 50 uA the pass device's
* leakage lifts it to its resting 0.3 V within 3 us.
.ic v(D1)=0 v(D2)=0 v(D3)=0 v(D4)=0 v(D5)=0 v(D6)=0 v(D7)=0 v(D8)=0 v(D9)=0
+ v(D10)=0 v(D11)=0 v(D12)=0 v(D13)=0 v(D14)=0 v(D15)=0 v(D16)=0 v(D17)=0 v(D18)=0
+ v(D19)=0 v(D20)=0 v(D21)=0 v(D22)=0 v(D23)=0 v(D24)=0 v(TAP)=0 v(D26)=0 v(D27)=0
+ v(D28)=0 v(D29)=0 v(D30)=0 v(D31)=0 v(D32)=0 v(D33)=0 v(D34)=0 v(D35)=0 v(D36)=0
+ v(D37)=0 v(D38)=0 v(D39)=0 v(D40)=0 v(D41)=0 v(D42)=0 v(D43)=0 v(D44)=0 v(D45)=0
+ v(XR01.x0.t1)=0 v(XR01.x0.t2)=0 v(XR02.x0.t1)=0 v(XR02.x0.t2)=0
+ v(XR03.x0.t1)=0 v(XR03.x0.t2)=0 v(XR04.x0.t1)=0 v(XR04.x0.t2)=0
+ v(XR05.x0.t1)=0 v(XR05.x0.t2)=0 v(XR06.x0.t1)=0 v(XR06.x0.t2)=0
+ v(XR07.x0.t1)=0 v(XR07.x0.t2)=0 v(XR08.x0.t1)=0 v(XR08.x0.t2)=0
+ v(XR09.x0.t1)=0 v(XR09.x0.t2)=0 v(XR10.x0.t1)=0 v(XR10.x0.t2)=0
+ v(XR11.x0.t1)=0 v(XR11.x0.t2)=0 v(XR12.x0.t1)=0 v(XR12.x0.t2)=0
+ v(XR13.x0.t1)=0 v(XR13.x0.t2)=0 v(XR14.x0.t1)=0 v(XR14.x0.t2)=0
+ v(XR15.x0.t1)=0 v(XR15.x0.t2)=0 v(XR16.x0.t1)=0 v(XR16.x0.t2)=0
+ v(XR17.x0.t1)=0 v(XR17.x0.t2)=0 v(XR18.x0.t1)=0 v(XR18.x0.t2)=0
+ v(XR19.x0.t1)=0 v(XR19.x0.t2)=0 v(XR20.x0.t1)=0 v(XR20.x0.t2)=0
+ v(XR21.x0.t1)=0 v(XR21.x0.t2)=0 v(XR22.x0.t1)=0 v(XR22.x0.t2)=0
+ v(XR23.x0.t1)=0 v(XR23.x0.t2)=0 v(XR24.x0.t1)=0 v(XR24.x0.t2)=0
+ v(XR25.x0.t1)=0 v(XR25.x0.t2)=0 v(XR26.x0.t1)=0 v(XR26.x0.t2)=0
+ v(XR27.x0.t1)=0 v(XR27.x0.t2)=0 v(XR28.x0.t1)=0 v(XR28.x0.t2)=0
+ v(XR29.x0.t1)=0 v(XR29.x0.t2)=0 v(XR30.x0.t1)=0 v(XR30.x0.t2)=0
+ v(XR31.x0.t1)=0 v(XR31.x0.t2)=0 v(XR32.x0.t1)=0 v(XR32.x0.t2)=0
+ v(XR33.x0.t1)=0 v(XR33.x0.t2)=0 v(XR34.x0.t1)=0 v(XR34.x0.t2)=0
+ v(XR35.x0.t1)=0 v(XR35.x0.t2)=0 v(XR36.x0.t1)=0 v(XR36.x0.t2)=0
+ v(XR37.x0.t1)=0 v(XR37.x0.t2)=0 v(XR38.x0.t1)=0 v(XR38.x0.t2)=0
+ v(XR39.x0.t1)=0 v(XR39.x0.t2)=0 v(XR40.x0.t1)=0 v(XR40.x0.t2)=0
+ v(XR41.x0.t1)=0 v(XR41.x0.t2)=0 v(XR42.x0.t1)=0 v(XR42.x0.t2)=0
+ v(XR43.x0.t1)=0 v(XR43.x0.t2)=0 v(XR44.x0.t1)=0 v(XR44.x0.t2)=0
+ v(XR45.x0.t1)=0 v(XR45.x0.t2)=0 v(XR46.x0.t1)=0 v(XR46.x0.t2)=0

* enable inverter
* logic PMOS at L = 0.35, here and below: an off 0.84 um device leaks 145 nA at ff, 125 C at L = 0.15
* and 5 pA at L = 0.35
XMenp ENB CMP_EN VIN VIN sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0
XMenn ENB CMP_EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0

* clock chain: CLKB = CLK nor ENB; CK1 (comparator) three stages later; SW = CLKB nor N5
XMc1p C1M CLK VIN VIN sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0
XMc2p CLKB ENB C1M VIN sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0
XMc1n CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0
XMc2n CLKB ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0
* N2, N3: long L, the delay that opens SW before the comparator evaluates
XMi2p N2 CLKB VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0
XMi2n N2 CLKB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0
XMi3p N3 N2 VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0
XMi3n N3 N2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0
XMi4p CK1 N3 VIN VIN sky130_fd_pr__pfet_01v8 W=1.68 L=0.35 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 nrd=0 nrs=0
XMi4n CK1 N3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0
XMi5p N5 CK1 VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0
XMi5n N5 CK1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0
XMs1p S1M CLKB VIN VIN sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0
XMs2p SW N5 S1M VIN sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0
XMs1n SW CLKB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0
XMs2n SW N5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0

* input samplers: the comparator's kickback stays on the hold capacitors
XMst HT SW TAP VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0
XMsr HR SW VREF VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0
* hold capacitors, about 0.5 pF each
XCht HT VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16
XChr HR VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16

* StrongARM, PMOS input, evaluates while CK1 is low
XMt T CK1 VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0
* input pair: lvt for headroom at 1.62 V, -40 C; W L = 24 um2, 3 sigma about 9 mV
XM1 P1 HT T VIN sky130_fd_pr__pfet_01v8_lvt W=24 L=1 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32 nrd=0 nrs=0
XM2 P2 HR T VIN sky130_fd_pr__pfet_01v8_lvt W=24 L=1 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32 nrd=0 nrs=0
* regenerative pair: lvt, so that it takes over while the input pair is still saturated
XM3 O1 O2 P1 VIN sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0
XM4 O2 O1 P2 VIN sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0
XM5 O1 O2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0
XM6 O2 O1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0
* reset to VSS while CK1 is high; T too, so that the pair's channel charge is gone before SW closes
XMrt T CK1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0
XMrp1 P1 CK1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0
XMrp2 P2 CK1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0
XMro1 O1 CK1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0
XMro2 O2 CK1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0

* equal buffers on O1, O2: the same load on both sides whatever the latch holds
XMbsp SB O2 VIN VIN sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0
XMbsn SB O2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0
XMbrp RB O1 VIN VIN sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0
XMbrn RB O1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0
* SR latch: SB (tap above VREF) sets, RB resets, CMP_EN low clears
* Q = SB nand QB
XMq1p Q SB VIN VIN sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0
XMq2p Q QB VIN VIN sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0
XMq1n Q SB Q1M VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0
XMq2n Q1M QB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0
* QB = nand(RB, Q, CMP_EN)
XMb1p QB RB VIN VIN sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0
XMb2p QB Q VIN VIN sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0
XMb3p QB CMP_EN VIN VIN sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0
XMb1n QB RB B1M VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1 nrd=0 nrs=0
XMb2n B1M Q B2M VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1 nrd=0 nrs=0
XMb3n B2M CMP_EN VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1 nrd=0 nrs=0
* output
XMop CMP QB VIN VIN sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0
XMon CMP QB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0

* wire-load estimates
Cw1 TAP VSS 5f
Cw2 HT VSS 5f
Cw3 HR VSS 5f
Cw4 T VSS 5f
Cw5 P1 VSS 3f
Cw6 P2 VSS 3f
Cw7 O1 VSS 3f
Cw8 O2 VSS 3f
Cw9 CK1 VSS 5f
Cw10 SW VSS 3f
Cw11 CMP VSS 5f
Cw12 SB VSS 2f
Cw13 RB VSS 2f
Cw14 Q VSS 2f
Cw15 QB VSS 2f
.ends
