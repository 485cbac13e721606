v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {============================================================
tia_cmfb.sch       CMFB: degenerated differential difference pair
============================================================} -40 -260 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -150 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -120 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -90 0 0 {name=p3 lab=outp}
C {devices/ipin.sym} -200 -60 0 0 {name=p4 lab=outm}
C {devices/ipin.sym} -200 -30 0 0 {name=p5 lab=vcm}
C {devices/opin.sym} -200 0 0 0 {name=p6 lab=cmc}
C {devices/iopin.sym} -200 30 0 0 {name=p7 lab=ib}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 100 0 0 {name=M1 L=1.5 W=16 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 70 0 0 {name=l0_D lab=cmc}
C {devices/lab_pin.sym} 180 100 0 0 {name=l0_G lab=outp}
C {devices/lab_pin.sym} 220 130 0 0 {name=l0_S lab=sa}
C {devices/lab_pin.sym} 220 100 0 0 {name=l0_B lab=vss}
T {sense outp 16/1.5: 15 uA, moderate inversion, gm/Id near 16} 260 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 100 0 0 {name=M2 L=1.5 W=16 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 70 0 0 {name=l1_D lab=dump}
C {devices/lab_pin.sym} 880 100 0 0 {name=l1_G lab=vcm}
C {devices/lab_pin.sym} 920 130 0 0 {name=l1_S lab=sb}
C {devices/lab_pin.sym} 920 100 0 0 {name=l1_B lab=vss}
T {reference vcm} 960 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 100 0 0 {name=M3 L=1.5 W=16 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 70 0 0 {name=l2_D lab=cmc}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l2_G lab=outm}
C {devices/lab_pin.sym} 1620 130 0 0 {name=l2_S lab=sc}
C {devices/lab_pin.sym} 1620 100 0 0 {name=l2_B lab=vss}
T {sense outm} 1660 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 100 0 0 {name=M4 L=1.5 W=16 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2320 70 0 0 {name=l3_D lab=dump}
C {devices/lab_pin.sym} 2280 100 0 0 {name=l3_G lab=vcm}
C {devices/lab_pin.sym} 2320 130 0 0 {name=l3_S lab=sd}
C {devices/lab_pin.sym} 2320 100 0 0 {name=l3_B lab=vss}
T {reference vcm} 2360 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 400 0 0 {name=R1 L=19.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 370 0 0 {name=l4_P lab=sa}
C {devices/lab_pin.sym} 200 430 0 0 {name=l4_M lab=sb}
C {devices/lab_pin.sym} 180 400 0 0 {name=l4_B lab=vss}
T {degeneration 10 kOhm: CM loop crosses near 13 MHz} 260 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 900 400 0 0 {name=R2 L=19.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 370 0 0 {name=l5_P lab=sc}
C {devices/lab_pin.sym} 900 430 0 0 {name=l5_M lab=sd}
C {devices/lab_pin.sym} 880 400 0 0 {name=l5_B lab=vss}
T {degeneration} 960 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=M5 L=1 W=18 nf=3 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l6_D lab=sa}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l6_G lab=ib}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l6_S lab=vss}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l6_B lab=vss}
T {sink 15 uA: 18/1, 1.5 times the diode, saturated at slow with 0.25 V on each output} 1660 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 400 0 0 {name=M6 L=1 W=18 nf=3 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2320 370 0 0 {name=l7_D lab=sb}
C {devices/lab_pin.sym} 2280 400 0 0 {name=l7_G lab=ib}
C {devices/lab_pin.sym} 2320 430 0 0 {name=l7_S lab=vss}
C {devices/lab_pin.sym} 2320 400 0 0 {name=l7_B lab=vss}
T {sink} 2360 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=M7 L=1 W=18 nf=3 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 670 0 0 {name=l8_D lab=sc}
C {devices/lab_pin.sym} 180 700 0 0 {name=l8_G lab=ib}
C {devices/lab_pin.sym} 220 730 0 0 {name=l8_S lab=vss}
C {devices/lab_pin.sym} 220 700 0 0 {name=l8_B lab=vss}
T {sink} 260 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 700 0 0 {name=M8 L=1 W=18 nf=3 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 670 0 0 {name=l9_D lab=sd}
C {devices/lab_pin.sym} 880 700 0 0 {name=l9_G lab=ib}
C {devices/lab_pin.sym} 920 730 0 0 {name=l9_S lab=vss}
C {devices/lab_pin.sym} 920 700 0 0 {name=l9_B lab=vss}
T {sink} 960 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 700 0 0 {name=M9 L=1 W=11.3 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 670 0 0 {name=l10_D lab=ib}
C {devices/lab_pin.sym} 1580 700 0 0 {name=l10_G lab=ib}
C {devices/lab_pin.sym} 1620 730 0 0 {name=l10_S lab=vss}
C {devices/lab_pin.sym} 1620 700 0 0 {name=l10_B lab=vss}
T {reference diode 11.3/1 for 10 uA: the sinks sit near 0.3 V against its 0.7 V and lose 6% at L 1, so the ratio is trimmed for the static output CM} 1660 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 700 0 0 {name=M10 L=0.7 W=21 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2320 730 0 0 {name=l11_D lab=cmc}
C {devices/lab_pin.sym} 2280 700 0 0 {name=l11_G lab=cmc}
C {devices/lab_pin.sym} 2320 670 0 0 {name=l11_S lab=vdd}
C {devices/lab_pin.sym} 2320 700 0 0 {name=l11_B lab=vdd}
T {CM diode 31 uA: half of each OTA CM load, same L so the ratio holds} 2360 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1000 0 0 {name=M11 L=0.7 W=21 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 1030 0 0 {name=l12_D lab=dump}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l12_G lab=dump}
C {devices/lab_pin.sym} 220 970 0 0 {name=l12_S lab=vdd}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l12_B lab=vdd}
T {dummy diode: matches the drains of the vcm side} 260 1045 0 0 0.2 0.2 {}
