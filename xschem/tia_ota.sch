v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {============================================================
tia_ota.sch        two-stage Miller OTA, fully differential
============================================================} -40 -260 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -150 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -120 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -90 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -200 -60 0 0 {name=p4 lab=inm}
C {devices/opin.sym} -200 -30 0 0 {name=p5 lab=op_p}
C {devices/opin.sym} -200 0 0 0 {name=p6 lab=op_m}
C {devices/ipin.sym} -200 30 0 0 {name=p7 lab=cmc}
C {devices/iopin.sym} -200 60 0 0 {name=p8 lab=ib}
C {devices/ipin.sym} -200 90 0 0 {name=p9 lab=en}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 100 0 0 {name=M1 L=0.7 W=168 nf=12 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 70 0 0 {name=l0_D lab=n1m}
C {devices/lab_pin.sym} 180 100 0 0 {name=l0_G lab=inp}
C {devices/lab_pin.sym} 220 130 0 0 {name=l0_S lab=tail}
C {devices/lab_pin.sym} 220 100 0 0 {name=l0_B lab=vss}
T {input pair 168/0.7: gm 2 mS in weak inversion, 118 um2 for flicker and offset} 260 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 100 0 0 {name=M2 L=0.7 W=168 nf=12 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 70 0 0 {name=l1_D lab=n1p}
C {devices/lab_pin.sym} 880 100 0 0 {name=l1_G lab=inm}
C {devices/lab_pin.sym} 920 130 0 0 {name=l1_S lab=tail}
C {devices/lab_pin.sym} 920 100 0 0 {name=l1_B lab=vss}
T {input pair} 960 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 100 0 0 {name=M3 L=0.7 W=24.2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 130 0 0 {name=l2_D lab=n1m}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l2_G lab=pfix}
C {devices/lab_pin.sym} 1620 70 0 0 {name=l2_S lab=vdd}
C {devices/lab_pin.sym} 1620 100 0 0 {name=l2_B lab=vdd}
T {fixed load 36 uA: under half the branch, so the CM loop starts from either rail; W sets the CMFB share that balances the DDA at vcm} 1660 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 100 0 0 {name=M4 L=0.7 W=24.2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2320 130 0 0 {name=l3_D lab=n1p}
C {devices/lab_pin.sym} 2280 100 0 0 {name=l3_G lab=pfix}
C {devices/lab_pin.sym} 2320 70 0 0 {name=l3_S lab=vdd}
C {devices/lab_pin.sym} 2320 100 0 0 {name=l3_B lab=vdd}
T {fixed load} 2360 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 400 0 0 {name=M5 L=0.7 W=42 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 430 0 0 {name=l4_D lab=n1m}
C {devices/lab_pin.sym} 180 400 0 0 {name=l4_G lab=cmc}
C {devices/lab_pin.sym} 220 370 0 0 {name=l4_S lab=vdd}
C {devices/lab_pin.sym} 220 400 0 0 {name=l4_B lab=vdd}
T {CM load 62 uA: twice the CMFB diode, at its L of 0.7} 260 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 400 0 0 {name=M6 L=0.7 W=42 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 430 0 0 {name=l5_D lab=n1p}
C {devices/lab_pin.sym} 880 400 0 0 {name=l5_G lab=cmc}
C {devices/lab_pin.sym} 920 370 0 0 {name=l5_S lab=vdd}
C {devices/lab_pin.sym} 920 400 0 0 {name=l5_B lab=vdd}
T {CM load} 960 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 400 0 0 {name=M7 L=0.7 W=105 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l6_D lab=op_p}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l6_G lab=n1m}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l6_S lab=vdd}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l6_B lab=vdd}
T {second stage 105/0.7: the loads' current density and L, so the loads sit at their diodes' Vsd at every corner (static CM error)} 1660 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 400 0 0 {name=M8 L=0.7 W=105 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2320 430 0 0 {name=l7_D lab=op_m}
C {devices/lab_pin.sym} 2280 400 0 0 {name=l7_G lab=n1p}
C {devices/lab_pin.sym} 2320 370 0 0 {name=l7_S lab=vdd}
C {devices/lab_pin.sym} 2320 400 0 0 {name=l7_B lab=vdd}
T {second stage} 2360 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=M9 L=2 W=120 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 670 0 0 {name=l8_D lab=op_p}
C {devices/lab_pin.sym} 180 700 0 0 {name=l8_G lab=ib}
C {devices/lab_pin.sym} 220 730 0 0 {name=l8_S lab=vss}
C {devices/lab_pin.sym} 220 700 0 0 {name=l8_B lab=vss}
T {sink 150 uA: 15 units, L 2 for output resistance} 260 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 700 0 0 {name=M10 L=2 W=120 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 670 0 0 {name=l9_D lab=op_m}
C {devices/lab_pin.sym} 880 700 0 0 {name=l9_G lab=ib}
C {devices/lab_pin.sym} 920 730 0 0 {name=l9_S lab=vss}
C {devices/lab_pin.sym} 920 700 0 0 {name=l9_B lab=vss}
T {sink} 960 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 700 0 0 {name=M11 L=2 W=160 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 670 0 0 {name=l10_D lab=tail}
C {devices/lab_pin.sym} 1580 700 0 0 {name=l10_G lab=ib}
C {devices/lab_pin.sym} 1620 730 0 0 {name=l10_S lab=vss}
C {devices/lab_pin.sym} 1620 700 0 0 {name=l10_B lab=vss}
T {tail 200 uA: 20 units} 1660 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 700 0 0 {name=M12 L=2 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2320 670 0 0 {name=l11_D lab=ib}
C {devices/lab_pin.sym} 2280 700 0 0 {name=l11_G lab=ib}
C {devices/lab_pin.sym} 2320 730 0 0 {name=l11_S lab=vss}
C {devices/lab_pin.sym} 2320 700 0 0 {name=l11_B lab=vss}
T {reference diode: 10 uA from tia_bias} 2360 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=M13 L=2 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 970 0 0 {name=l12_D lab=pfix}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l12_G lab=ib}
C {devices/lab_pin.sym} 220 1030 0 0 {name=l12_S lab=vss}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l12_B lab=vss}
T {fixed-load bias 10 uA} 260 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1000 0 0 {name=M14 L=0.7 W=7 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 1030 0 0 {name=l13_D lab=pfix}
C {devices/lab_pin.sym} 880 1000 0 0 {name=l13_G lab=pfix}
C {devices/lab_pin.sym} 920 970 0 0 {name=l13_S lab=vdd}
C {devices/lab_pin.sym} 920 1000 0 0 {name=l13_B lab=vdd}
T {fixed-load diode: current density of the loads} 960 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 1000 0 0 {name=R1 L=5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 970 0 0 {name=l14_P lab=n1m}
C {devices/lab_pin.sym} 1600 1030 0 0 {name=l14_M lab=zp}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l14_B lab=vss}
T {nulling resistor 1.43 kOhm: zero past the second pole of the 105/0.7 stage} 1660 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2300 1000 0 0 {name=R2 L=5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2300 970 0 0 {name=l15_P lab=n1p}
C {devices/lab_pin.sym} 2300 1030 0 0 {name=l15_M lab=zm}
C {devices/lab_pin.sym} 2280 1000 0 0 {name=l15_B lab=vss}
T {nulling resistor} 2360 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1300 0 0 {name=C1 model=cap_mim_m3_1 W=21.92 L=21.92 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 200 1270 0 0 {name=l16_c0 lab=zp}
C {devices/lab_pin.sym} 200 1330 0 0 {name=l16_c1 lab=op_p}
T {Miller 1.95 pF: DM loop crosses near 38 MHz} 260 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1300 0 0 {name=C2 model=cap_mim_m3_1 W=21.92 L=21.92 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 900 1270 0 0 {name=l17_c0 lab=zm}
C {devices/lab_pin.sym} 900 1330 0 0 {name=l17_c1 lab=op_m}
T {Miller} 960 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1600 0 0 {name=MEN1 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 1630 0 0 {name=l18_D lab=n1m}
C {devices/lab_pin.sym} 180 1600 0 0 {name=l18_G lab=en}
C {devices/lab_pin.sym} 220 1570 0 0 {name=l18_S lab=vdd}
C {devices/lab_pin.sym} 220 1600 0 0 {name=l18_B lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 1600 0 0 {name=MEN2 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 1630 0 0 {name=l19_D lab=n1p}
C {devices/lab_pin.sym} 880 1600 0 0 {name=l19_G lab=en}
C {devices/lab_pin.sym} 920 1570 0 0 {name=l19_S lab=vdd}
C {devices/lab_pin.sym} 920 1600 0 0 {name=l19_B lab=vdd}
T {stage-2 gates to vdd while en is low, so the outputs never float high; standard Vt for low leakage} 260 1645 0 0 0.2 0.2 {}
