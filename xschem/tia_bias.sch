v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==========================================================
tia_bias.sch        cascode mirror tree for every bias
==========================================================} -100 -1100 0 0 0.4 0.4 {}
C {devices/iopin.sym} -100 -800 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -100 -760 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -100 -720 0 0 {name=p3 lab=ibias}
C {devices/ipin.sym} -100 -680 0 0 {name=p4 lab=en}
C {devices/opin.sym} -100 -640 0 0 {name=p5 lab=ib_ota}
C {devices/opin.sym} -100 -600 0 0 {name=p6 lab=ib_cmfb}
C {devices/opin.sym} -100 -560 0 0 {name=p7 lab=ib_dac}
T {Reference} 240 -900 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 -700 0 0 {name=R1 L=24.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -730 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 300 -670 0 1 {name=l2 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 280 -700 0 0 {name=l3 sig_type=std_logic lab=vss}
T {25k puts ncas 0.25 V above nbias
and the mirror drains near 0.2 V} 450 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -500 0 0 {name=M1 L=1 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -530 0 1 {name=l4 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l5 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 320 -500 0 1 {name=l7 sig_type=std_logic lab=vss}
T {cascode} 450 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -300 0 0 {name=M2 L=2 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l8 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l10 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l11 sig_type=std_logic lab=vss}
T {10 uA, vdsat 0.1 V} 450 -320 0 0 0.2 0.2 {}
T {PMOS branch} 840 -900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -700 0 0 {name=M3 L=4 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -670 0 1 {name=l12 sig_type=std_logic lab=pdrain}
C {devices/lab_pin.sym} 920 -730 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 -700 0 0 {name=l14 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 920 -700 0 1 {name=l15 sig_type=std_logic lab=vdd}
T {long L for |Vt|, so the stack
fits in its Vsg at fast} 1050 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -500 0 0 {name=M4 L=1 W=48 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -470 0 1 {name=l16 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 920 -530 0 1 {name=l17 sig_type=std_logic lab=pdrain}
C {devices/lab_pin.sym} 880 -500 0 0 {name=l18 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 920 -500 0 1 {name=l19 sig_type=std_logic lab=vdd}
T {wide, low vdsat} 1050 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 -300 0 0 {name=R2 L=19 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -330 0 1 {name=l20 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 900 -270 0 1 {name=l21 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l22 sig_type=std_logic lab=vss}
T {20k, its drop splits the ff margin
between M3 (res low) and M4 (res high)} 1050 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -100 0 0 {name=M5 L=1 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l23 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l24 sig_type=std_logic lab=sink}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l25 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l26 sig_type=std_logic lab=vss}
T {as M1} 1050 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 100 0 0 {name=M6 L=2 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 70 0 1 {name=l27 sig_type=std_logic lab=sink}
C {devices/lab_pin.sym} 920 130 0 1 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 100 0 0 {name=l29 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 920 100 0 1 {name=l30 sig_type=std_logic lab=vss}
T {as M2} 1050 80 0 0 0.2 0.2 {}
T {Outputs, copies of M3 and M4} 1440 -900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -700 0 0 {name=M7 L=4 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -670 0 1 {name=l31 sig_type=std_logic lab=out_ota}
C {devices/lab_pin.sym} 1520 -730 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -700 0 0 {name=l33 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1520 -700 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -500 0 0 {name=M8 L=1 W=48 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -470 0 1 {name=l35 sig_type=std_logic lab=ib_ota}
C {devices/lab_pin.sym} 1520 -530 0 1 {name=l36 sig_type=std_logic lab=out_ota}
C {devices/lab_pin.sym} 1480 -500 0 0 {name=l37 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 1520 -500 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -700 0 0 {name=M9 L=4 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 -670 0 1 {name=l39 sig_type=std_logic lab=out_cmfb}
C {devices/lab_pin.sym} 2020 -730 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 -700 0 0 {name=l41 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 2020 -700 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -500 0 0 {name=M10 L=1 W=48 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 -470 0 1 {name=l43 sig_type=std_logic lab=ib_cmfb}
C {devices/lab_pin.sym} 2020 -530 0 1 {name=l44 sig_type=std_logic lab=out_cmfb}
C {devices/lab_pin.sym} 1980 -500 0 0 {name=l45 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 2020 -500 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 -700 0 0 {name=M11 L=4 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2520 -670 0 1 {name=l47 sig_type=std_logic lab=out_dac}
C {devices/lab_pin.sym} 2520 -730 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2480 -700 0 0 {name=l49 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 2520 -700 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 -500 0 0 {name=M12 L=1 W=48 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2520 -470 0 1 {name=l51 sig_type=std_logic lab=ib_dac}
C {devices/lab_pin.sym} 2520 -530 0 1 {name=l52 sig_type=std_logic lab=out_dac}
C {devices/lab_pin.sym} 2480 -500 0 0 {name=l53 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 2520 -500 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {Enable} 240 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 450 0 0 {name=M13 L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 480 0 1 {name=l55 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 320 420 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 450 0 0 {name=l57 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 320 450 0 1 {name=l58 sig_type=std_logic lab=vdd}
T {L=1 for low leakage at fast} 450 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 650 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 620 0 1 {name=l59 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 320 680 0 1 {name=l60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 650 0 0 {name=l61 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 320 650 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 450 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 420 0 1 {name=l63 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 920 480 0 1 {name=l64 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 450 0 0 {name=l65 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 920 450 0 1 {name=l66 sig_type=std_logic lab=vss}
T {takes the reference
while off} 1050 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 650 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 620 0 1 {name=l67 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 920 680 0 1 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 650 0 0 {name=l69 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 920 650 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 450 0 0 {name=M17 L=4 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 480 0 1 {name=l71 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1520 420 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 450 0 0 {name=l73 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1520 450 0 1 {name=l74 sig_type=std_logic lab=vdd}
T {long, so off leakage stays
under 0.1% at fast} 1650 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 650 0 0 {name=M18 L=4 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 680 0 1 {name=l75 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 1520 620 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 650 0 0 {name=l77 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1520 650 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 450 0 0 {name=M19 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 420 0 1 {name=l79 sig_type=std_logic lab=ib_ota}
C {devices/lab_pin.sym} 2020 480 0 1 {name=l80 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 450 0 0 {name=l81 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 2020 450 0 1 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 450 0 0 {name=M20 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2520 420 0 1 {name=l83 sig_type=std_logic lab=ib_cmfb}
C {devices/lab_pin.sym} 2520 480 0 1 {name=l84 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2480 450 0 0 {name=l85 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 2520 450 0 1 {name=l86 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 450 0 0 {name=M21 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 420 0 1 {name=l87 sig_type=std_logic lab=ib_dac}
C {devices/lab_pin.sym} 3020 480 0 1 {name=l88 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2980 450 0 0 {name=l89 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 3020 450 0 1 {name=l90 sig_type=std_logic lab=vss}
T {output pulls: en low empties the block diodes at once,
so no stage-1 node floats. L 0.5 keeps the off leakage
at fast under 0.01% of 10 uA} 2000 530 0 0 0.2 0.2 {}
