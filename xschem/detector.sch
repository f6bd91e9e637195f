v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p0 lab=VDDH}
C {iopin.sym} -600 -370 0 0 {name=p1 lab=VSS}
C {iopin.sym} -600 -340 0 0 {name=p2 lab=VDD}
C {ipin.sym} -600 -310 0 0 {name=p3 lab=PD}
C {opin.sym} -600 -280 0 0 {name=p4 lab=CLAMP}
C {opin.sym} -600 -250 0 0 {name=p5 lab=RAIL_OK}
T {BIAS} -40 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l0 lab=NB}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=NB}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=VSS}
T {PTAT pair unit, weak inversion} -30 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=M2 W=32 L=2 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l4 lab=PB}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=NB}
C {lab_pin.sym} 220 30 0 1 {name=l6 lab=NR0}
C {lab_pin.sym} 220 0 0 1 {name=l7 lab=VSS}
T {PTAT pair, 8 units} 170 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=M3 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l8 lab=PB}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=PB}
C {lab_pin.sym} 420 -30 0 1 {name=l10 lab=VDDH}
C {lab_pin.sym} 420 0 0 1 {name=l11 lab=VDDH}
T {mirror diode, gm/ID about 8, 16x Lmin} 370 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=M4 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l12 lab=NB}
C {lab_pin.sym} 580 0 0 0 {name=l13 lab=PB}
C {lab_pin.sym} 620 -30 0 1 {name=l14 lab=VDDH}
C {lab_pin.sym} 620 0 0 1 {name=l15 lab=VDDH}
T {mirror, as M3} 570 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=R1 W=0.35 L=177 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 1 {name=l16 lab=NR0}
C {lab_pin.sym} 800 30 0 1 {name=l17 lab=NR1}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=VSS}
T {PTAT resistor segment} 770 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=R2 W=0.35 L=177 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -30 0 1 {name=l19 lab=NR1}
C {lab_pin.sym} 1000 30 0 1 {name=l20 lab=NR2}
C {lab_pin.sym} 980 0 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=R3 W=0.35 L=177 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l22 lab=NR2}
C {lab_pin.sym} 1200 30 0 1 {name=l23 lab=NR3}
C {lab_pin.sym} 1180 0 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1400 0 0 0 {name=R4 W=0.35 L=177 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -30 0 1 {name=l25 lab=NR3}
C {lab_pin.sym} 1400 30 0 1 {name=l26 lab=NR4}
C {lab_pin.sym} 1380 0 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=R5 W=0.35 L=177 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -30 0 1 {name=l28 lab=NR4}
C {lab_pin.sym} 1600 30 0 1 {name=l29 lab=NR5}
C {lab_pin.sym} 1580 0 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1800 0 0 0 {name=R6 W=0.35 L=177 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -30 0 1 {name=l31 lab=NR5}
C {lab_pin.sym} 1800 30 0 1 {name=l32 lab=NR6}
C {lab_pin.sym} 1780 0 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=R7 W=0.35 L=177 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -30 0 1 {name=l34 lab=NR6}
C {lab_pin.sym} 2000 30 0 1 {name=l35 lab=NR7}
C {lab_pin.sym} 1980 0 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2200 0 0 0 {name=R8 W=0.35 L=177 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 -30 0 1 {name=l37 lab=NR7}
C {lab_pin.sym} 2200 30 0 1 {name=l38 lab=NR8}
C {lab_pin.sym} 2180 0 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2400 0 0 0 {name=R9 W=0.35 L=177 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 -30 0 1 {name=l40 lab=NR8}
C {lab_pin.sym} 2400 30 0 1 {name=l41 lab=NR9}
C {lab_pin.sym} 2380 0 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2600 0 0 0 {name=R10 W=0.35 L=177 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 -30 0 1 {name=l43 lab=NR9}
C {lab_pin.sym} 2600 30 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 2580 0 0 0 {name=l45 lab=VSS}
C {capa.sym} 2800 0 0 0 {name=C1 m=1 value=3f}
C {lab_pin.sym} 2800 -30 0 1 {name=l46 lab=NB}
C {lab_pin.sym} 2800 30 0 1 {name=l47 lab=VSS}
T {wire estimate} 2770 45 0 0 0.15 0.15 {}
C {capa.sym} 3000 0 0 0 {name=C2 m=1 value=3f}
C {lab_pin.sym} 3000 -30 0 1 {name=l48 lab=PB}
C {lab_pin.sym} 3000 30 0 1 {name=l49 lab=VSS}
T {wire estimate} 2970 45 0 0 0.15 0.15 {}
T {START-UP} -40 190 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 300 0 0 {name=M5 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l50 lab=NB}
C {lab_pin.sym} -20 300 0 0 {name=l51 lab=START}
C {lab_pin.sym} 20 270 0 1 {name=l52 lab=VDDH}
C {lab_pin.sym} 20 300 0 1 {name=l53 lab=VDDH}
T {start-up injector, off once START is high} -30 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 300 0 0 {name=M6 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 330 0 1 {name=l54 lab=START}
C {lab_pin.sym} 180 300 0 0 {name=l55 lab=PB}
C {lab_pin.sym} 220 270 0 1 {name=l56 lab=VDDH}
C {lab_pin.sym} 220 300 0 1 {name=l57 lab=VDDH}
T {charges START from the bias} 170 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 300 0 0 {name=C3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 270 0 1 {name=l58 lab=START}
C {lab_pin.sym} 400 330 0 1 {name=l59 lab=VSS}
T {holds START low while VDDH ramps} 370 345 0 0 0.15 0.15 {}
T {SENSE LOAD} -40 490 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 600 0 0 {name=M7 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l60 lab=SENSE}
C {lab_pin.sym} -20 600 0 0 {name=l61 lab=PB}
C {lab_pin.sym} 20 570 0 1 {name=l62 lab=VDDH}
C {lab_pin.sym} 20 600 0 1 {name=l63 lab=VDDH}
T {slow load, 1 unit} -30 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 600 0 0 {name=M8a W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 630 0 1 {name=l64 lab=NH01}
C {lab_pin.sym} 180 600 0 0 {name=l65 lab=PB}
C {lab_pin.sym} 220 570 0 1 {name=l66 lab=VDDH}
C {lab_pin.sym} 220 600 0 1 {name=l67 lab=VDDH}
T {hysteresis leg segment, long for a fraction of a unit} 170 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 600 0 0 {name=M8b W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=l68 lab=NH02}
C {lab_pin.sym} 380 600 0 0 {name=l69 lab=PB}
C {lab_pin.sym} 420 570 0 1 {name=l70 lab=NH01}
C {lab_pin.sym} 420 600 0 1 {name=l71 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 600 0 0 {name=M8c W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 630 0 1 {name=l72 lab=NH03}
C {lab_pin.sym} 580 600 0 0 {name=l73 lab=PB}
C {lab_pin.sym} 620 570 0 1 {name=l74 lab=NH02}
C {lab_pin.sym} 620 600 0 1 {name=l75 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 600 0 0 {name=M8d W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 630 0 1 {name=l76 lab=NH1}
C {lab_pin.sym} 780 600 0 0 {name=l77 lab=PB}
C {lab_pin.sym} 820 570 0 1 {name=l78 lab=NH03}
C {lab_pin.sym} 820 600 0 1 {name=l79 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 600 0 0 {name=M9 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 630 0 1 {name=l80 lab=SENSE}
C {lab_pin.sym} 980 600 0 0 {name=l81 lab=GOOD}
C {lab_pin.sym} 1020 570 0 1 {name=l82 lab=NH1}
C {lab_pin.sym} 1020 600 0 1 {name=l83 lab=VDDH}
T {switch, on while the rail is bad} 970 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 600 0 0 {name=M11 W=3.4 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l84 lab=SENSE}
C {lab_pin.sym} 1180 600 0 0 {name=l85 lab=PF}
C {lab_pin.sym} 1220 570 0 1 {name=l86 lab=VDDH}
C {lab_pin.sym} 1220 600 0 1 {name=l87 lab=VDDH}
T {fast load, 8 units of M14} 1170 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 600 0 0 {name=M12 W=0.42 L=13 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 630 0 1 {name=l88 lab=NH2}
C {lab_pin.sym} 1380 600 0 0 {name=l89 lab=PF}
C {lab_pin.sym} 1420 570 0 1 {name=l90 lab=VDDH}
C {lab_pin.sym} 1420 600 0 1 {name=l91 lab=VDDH}
T {fast hysteresis leg, 1 unit of M14} 1370 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 600 0 0 {name=M13 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 630 0 1 {name=l92 lab=SENSE}
C {lab_pin.sym} 1580 600 0 0 {name=l93 lab=GOOD}
C {lab_pin.sym} 1620 570 0 1 {name=l94 lab=NH2}
C {lab_pin.sym} 1620 600 0 1 {name=l95 lab=VDDH}
T {switch, on while the rail is bad} 1570 645 0 0 0.15 0.15 {}
C {capa.sym} 1800 600 0 0 {name=C4 m=1 value=3f}
C {lab_pin.sym} 1800 570 0 1 {name=l96 lab=SENSE}
C {lab_pin.sym} 1800 630 0 1 {name=l97 lab=VSS}
T {wire estimate} 1770 645 0 0 0.15 0.15 {}
T {FAST LOAD BIAS} -40 790 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 900 0 0 {name=M14 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l98 lab=PF}
C {lab_pin.sym} -20 900 0 0 {name=l99 lab=PF}
C {lab_pin.sym} 20 870 0 1 {name=l100 lab=VDDH}
C {lab_pin.sym} 20 900 0 1 {name=l101 lab=VDDH}
T {fast load diode, as M3} -30 945 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 900 0 0 {name=M15 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 930 0 1 {name=l102 lab=PF}
C {lab_pin.sym} 180 900 0 0 {name=l103 lab=PDHB}
C {lab_pin.sym} 220 870 0 1 {name=l104 lab=VDDH}
C {lab_pin.sym} 220 900 0 1 {name=l105 lab=VDDH}
T {turns the fast load off in power-down} 170 945 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 900 0 0 {name=M16 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l106 lab=PF}
C {lab_pin.sym} 380 900 0 0 {name=l107 lab=PDHB}
C {lab_pin.sym} 420 930 0 1 {name=l108 lab=NF1}
C {lab_pin.sym} 420 900 0 1 {name=l109 lab=VSS}
T {fast load enable} 370 945 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 900 0 0 {name=M17 W=16 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 870 0 1 {name=l110 lab=NF1}
C {lab_pin.sym} 580 900 0 0 {name=l111 lab=NB}
C {lab_pin.sym} 620 930 0 1 {name=l112 lab=VSS}
C {lab_pin.sym} 620 900 0 1 {name=l113 lab=VSS}
T {4 units of M1} 570 945 0 0 0.15 0.15 {}
C {capa.sym} 800 900 0 0 {name=C11 m=1 value=3f}
C {lab_pin.sym} 800 870 0 1 {name=l114 lab=PF}
C {lab_pin.sym} 800 930 0 1 {name=l115 lab=VSS}
T {wire estimate} 770 945 0 0 0.15 0.15 {}
T {REPLICA} -40 1090 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1200 0 0 {name=M20 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l116 lab=SENSE}
C {lab_pin.sym} -20 1200 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 20 1230 0 1 {name=l118 lab=NS1}
C {lab_pin.sym} 20 1200 0 1 {name=l119 lab=VSS}
T {slow replica cascode, one segment} -30 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1200 0 0 {name=M21 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l120 lab=NS1}
C {lab_pin.sym} 180 1200 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 220 1230 0 1 {name=l122 lab=NS2}
C {lab_pin.sym} 220 1200 0 1 {name=l123 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1200 0 0 {name=M22 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l124 lab=NS2}
C {lab_pin.sym} 380 1200 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 420 1230 0 1 {name=l126 lab=NS3}
C {lab_pin.sym} 420 1200 0 1 {name=l127 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1200 0 0 {name=M23 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l128 lab=NS3}
C {lab_pin.sym} 580 1200 0 0 {name=l129 lab=VDD}
C {lab_pin.sym} 620 1230 0 1 {name=l130 lab=NS4}
C {lab_pin.sym} 620 1200 0 1 {name=l131 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1200 0 0 {name=M24 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l132 lab=NS4}
C {lab_pin.sym} 780 1200 0 0 {name=l133 lab=VDD}
C {lab_pin.sym} 820 1230 0 1 {name=l134 lab=NS5}
C {lab_pin.sym} 820 1200 0 1 {name=l135 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 1200 0 0 {name=M25 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 1 {name=l136 lab=NS5}
C {lab_pin.sym} 980 1200 0 0 {name=l137 lab=VDD}
C {lab_pin.sym} 1020 1230 0 1 {name=l138 lab=NT1}
C {lab_pin.sym} 1020 1200 0 1 {name=l139 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=M30 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l140 lab=NT1}
C {lab_pin.sym} 1180 1200 0 0 {name=l141 lab=VDD}
C {lab_pin.sym} 1220 1230 0 1 {name=l142 lab=VSS}
C {lab_pin.sym} 1220 1200 0 1 {name=l143 lab=VSS}
T {slow replica thin device} 1170 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 1200 0 0 {name=M31 W=0.42 L=5.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 1 {name=l144 lab=SENSE}
C {lab_pin.sym} 1380 1200 0 0 {name=l145 lab=VDD}
C {lab_pin.sym} 1420 1230 0 1 {name=l146 lab=NT2}
C {lab_pin.sym} 1420 1200 0 1 {name=l147 lab=VSS}
T {fast replica cascode} 1370 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=M32 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l148 lab=NT2}
C {lab_pin.sym} 1580 1200 0 0 {name=l149 lab=VDD}
C {lab_pin.sym} 1620 1230 0 1 {name=l150 lab=NT3}
C {lab_pin.sym} 1620 1200 0 1 {name=l151 lab=VSS}
T {fast replica thin device} 1570 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 1200 0 0 {name=M33 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 1 {name=l152 lab=NT3}
C {lab_pin.sym} 1780 1200 0 0 {name=l153 lab=PDHB}
C {lab_pin.sym} 1820 1230 0 1 {name=l154 lab=VSS}
C {lab_pin.sym} 1820 1200 0 1 {name=l155 lab=VSS}
T {fast replica enable, switches with the load} 1770 1245 0 0 0.15 0.15 {}
T {DECISION} -40 1390 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1500 0 0 {name=M40 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l156 lab=NG}
C {lab_pin.sym} -20 1500 0 0 {name=l157 lab=PB}
C {lab_pin.sym} 20 1470 0 1 {name=l158 lab=VDDH}
C {lab_pin.sym} 20 1500 0 1 {name=l159 lab=VDDH}
T {starves the pull-up, so GOOD needs the bias} -30 1545 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 1500 0 0 {name=M41 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 1530 0 1 {name=l160 lab=GOOD}
C {lab_pin.sym} 180 1500 0 0 {name=l161 lab=SENSE}
C {lab_pin.sym} 220 1470 0 1 {name=l162 lab=NG}
C {lab_pin.sym} 220 1500 0 1 {name=l163 lab=VDDH}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1500 0 0 {name=M42 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 1470 0 1 {name=l164 lab=GOOD}
C {lab_pin.sym} 380 1500 0 0 {name=l165 lab=SENSE}
C {lab_pin.sym} 420 1530 0 1 {name=l166 lab=VSS}
C {lab_pin.sym} 420 1500 0 1 {name=l167 lab=VSS}
T {unstarved, fast toward bad} 370 1545 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1500 0 0 {name=M43 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 1530 0 1 {name=l168 lab=BAD}
C {lab_pin.sym} 580 1500 0 0 {name=l169 lab=GOOD}
C {lab_pin.sym} 620 1470 0 1 {name=l170 lab=VDDH}
C {lab_pin.sym} 620 1500 0 1 {name=l171 lab=VDDH}
T {unstarved pull-up, holds BAD without bias} 570 1545 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1500 0 0 {name=M44 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 1470 0 1 {name=l172 lab=BAD}
C {lab_pin.sym} 780 1500 0 0 {name=l173 lab=GOOD}
C {lab_pin.sym} 820 1530 0 1 {name=l174 lab=ND}
C {lab_pin.sym} 820 1500 0 1 {name=l175 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 1500 0 0 {name=M45 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 1470 0 1 {name=l176 lab=ND}
C {lab_pin.sym} 980 1500 0 0 {name=l177 lab=NB}
C {lab_pin.sym} 1020 1530 0 1 {name=l178 lab=VSS}
C {lab_pin.sym} 1020 1500 0 1 {name=l179 lab=VSS}
T {starved pull-down, needs the bias} 970 1545 0 0 0.15 0.15 {}
C {capa.sym} 1200 1500 0 0 {name=C5 m=1 value=3f}
C {lab_pin.sym} 1200 1470 0 1 {name=l180 lab=GOOD}
C {lab_pin.sym} 1200 1530 0 1 {name=l181 lab=VSS}
T {wire estimate} 1170 1545 0 0 0.15 0.15 {}
C {capa.sym} 1400 1500 0 0 {name=C6 m=1 value=3f}
C {lab_pin.sym} 1400 1470 0 1 {name=l182 lab=BAD}
C {lab_pin.sym} 1400 1530 0 1 {name=l183 lab=VSS}
T {wire estimate} 1370 1545 0 0 0.15 0.15 {}
T {RAIL_OK} -40 1690 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1800 0 0 {name=M46 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1830 0 1 {name=l184 lab=RAIL_OK}
C {lab_pin.sym} -20 1800 0 0 {name=l185 lab=BAD}
C {lab_pin.sym} 20 1770 0 1 {name=l186 lab=VDD}
C {lab_pin.sym} 20 1800 0 1 {name=l187 lab=VDD}
T {thick input, output on VDD} -30 1845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1800 0 0 {name=M47 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 1770 0 1 {name=l188 lab=RAIL_OK}
C {lab_pin.sym} 180 1800 0 0 {name=l189 lab=BAD}
C {lab_pin.sym} 220 1830 0 1 {name=l190 lab=VSS}
C {lab_pin.sym} 220 1800 0 1 {name=l191 lab=VSS}
T {PD LATCH} -40 1990 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2100 0 0 {name=M50 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2130 0 1 {name=l192 lab=PDB}
C {lab_pin.sym} -20 2100 0 0 {name=l193 lab=PD}
C {lab_pin.sym} 20 2070 0 1 {name=l194 lab=VDD}
C {lab_pin.sym} 20 2100 0 1 {name=l195 lab=VDD}
T {PD inverter} -30 2145 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2100 0 0 {name=M51 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2070 0 1 {name=l196 lab=PDB}
C {lab_pin.sym} 180 2100 0 0 {name=l197 lab=PD}
C {lab_pin.sym} 220 2130 0 1 {name=l198 lab=VSS}
C {lab_pin.sym} 220 2100 0 1 {name=l199 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 2100 0 0 {name=M52 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 2130 0 1 {name=l200 lab=PDHB}
C {lab_pin.sym} 380 2100 0 0 {name=l201 lab=PDH}
C {lab_pin.sym} 420 2070 0 1 {name=l202 lab=VDDH}
C {lab_pin.sym} 420 2100 0 1 {name=l203 lab=VDDH}
T {unstarved latch pull-up} 370 2145 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 2100 0 0 {name=M53 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 2130 0 1 {name=l204 lab=PDH}
C {lab_pin.sym} 580 2100 0 0 {name=l205 lab=PDHB}
C {lab_pin.sym} 620 2070 0 1 {name=l206 lab=VDDH}
C {lab_pin.sym} 620 2100 0 1 {name=l207 lab=VDDH}
T {unstarved latch pull-up} 570 2145 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 2100 0 0 {name=M54 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 2070 0 1 {name=l208 lab=PDHB}
C {lab_pin.sym} 780 2100 0 0 {name=l209 lab=VDD}
C {lab_pin.sym} 820 2130 0 1 {name=l210 lab=NL1}
C {lab_pin.sym} 820 2100 0 1 {name=l211 lab=VSS}
T {cascode gated from VDD} 770 2145 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2100 0 0 {name=M55 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2070 0 1 {name=l212 lab=NL1}
C {lab_pin.sym} 980 2100 0 0 {name=l213 lab=PD}
C {lab_pin.sym} 1020 2130 0 1 {name=l214 lab=VSS}
C {lab_pin.sym} 1020 2100 0 1 {name=l215 lab=VSS}
T {pull-down, 3:1 at ss, -40 C, 1.62 V, 5.5 V} 970 2145 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 2100 0 0 {name=M56 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 1 {name=l216 lab=PDH}
C {lab_pin.sym} 1180 2100 0 0 {name=l217 lab=VDD}
C {lab_pin.sym} 1220 2130 0 1 {name=l218 lab=NL2}
C {lab_pin.sym} 1220 2100 0 1 {name=l219 lab=VSS}
T {cascode gated from VDD} 1170 2145 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2100 0 0 {name=M57 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2070 0 1 {name=l220 lab=NL2}
C {lab_pin.sym} 1380 2100 0 0 {name=l221 lab=PDB}
C {lab_pin.sym} 1420 2130 0 1 {name=l222 lab=VSS}
C {lab_pin.sym} 1420 2100 0 1 {name=l223 lab=VSS}
T {pull-down, as M55} 1370 2145 0 0 0.15 0.15 {}
C {capa.sym} 1600 2100 0 0 {name=C7 m=1 value=3f}
C {lab_pin.sym} 1600 2070 0 1 {name=l224 lab=PDH}
C {lab_pin.sym} 1600 2130 0 1 {name=l225 lab=VSS}
T {wire estimate} 1570 2145 0 0 0.15 0.15 {}
C {capa.sym} 1800 2100 0 0 {name=C8 m=1 value=3f}
C {lab_pin.sym} 1800 2070 0 1 {name=l226 lab=PDHB}
C {lab_pin.sym} 1800 2130 0 1 {name=l227 lab=VSS}
T {wire estimate} 1770 2145 0 0 0.15 0.15 {}
T {CLAMP OR} -40 2290 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2400 0 0 {name=M60 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2430 0 1 {name=l228 lab=NO}
C {lab_pin.sym} -20 2400 0 0 {name=l229 lab=PDH}
C {lab_pin.sym} 20 2370 0 1 {name=l230 lab=VDDH}
C {lab_pin.sym} 20 2400 0 1 {name=l231 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 2400 0 0 {name=M61 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 2430 0 1 {name=l232 lab=CLAMPB}
C {lab_pin.sym} 180 2400 0 0 {name=l233 lab=BAD}
C {lab_pin.sym} 220 2370 0 1 {name=l234 lab=NO}
C {lab_pin.sym} 220 2400 0 1 {name=l235 lab=VDDH}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 2400 0 0 {name=M62 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 2370 0 1 {name=l236 lab=CLAMPB}
C {lab_pin.sym} 380 2400 0 0 {name=l237 lab=PDH}
C {lab_pin.sym} 420 2430 0 1 {name=l238 lab=VSS}
C {lab_pin.sym} 420 2400 0 1 {name=l239 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 2400 0 0 {name=M63 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 2370 0 1 {name=l240 lab=CLAMPB}
C {lab_pin.sym} 580 2400 0 0 {name=l241 lab=BAD}
C {lab_pin.sym} 620 2430 0 1 {name=l242 lab=VSS}
C {lab_pin.sym} 620 2400 0 1 {name=l243 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 2400 0 0 {name=M64 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 2430 0 1 {name=l244 lab=CLAMP}
C {lab_pin.sym} 780 2400 0 0 {name=l245 lab=CLAMPB}
C {lab_pin.sym} 820 2370 0 1 {name=l246 lab=VDDH}
C {lab_pin.sym} 820 2400 0 1 {name=l247 lab=VDDH}
T {drives the clamp gate} 770 2445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 2400 0 0 {name=M65 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 2370 0 1 {name=l248 lab=CLAMP}
C {lab_pin.sym} 980 2400 0 0 {name=l249 lab=CLAMPB}
C {lab_pin.sym} 1020 2430 0 1 {name=l250 lab=VSS}
C {lab_pin.sym} 1020 2400 0 1 {name=l251 lab=VSS}
C {capa.sym} 1200 2400 0 0 {name=C9 m=1 value=3f}
C {lab_pin.sym} 1200 2370 0 1 {name=l252 lab=CLAMPB}
C {lab_pin.sym} 1200 2430 0 1 {name=l253 lab=VSS}
T {wire estimate} 1170 2445 0 0 0.15 0.15 {}
C {capa.sym} 1400 2400 0 0 {name=C10 m=1 value=3f}
C {lab_pin.sym} 1400 2370 0 1 {name=l254 lab=CLAMP}
C {lab_pin.sym} 1400 2430 0 1 {name=l255 lab=VSS}
T {wire estimate} 1370 2445 0 0 0.15 0.15 {}
