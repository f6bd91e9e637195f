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
C {lab_pin.sym} 220 -30 0 1 {name=l4 lab=PC}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=NB}
C {lab_pin.sym} 220 30 0 1 {name=l6 lab=NR0}
C {lab_pin.sym} 220 0 0 1 {name=l7 lab=VSS}
T {PTAT pair, 8 units} 170 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=M3 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l8 lab=PB}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=PB}
C {lab_pin.sym} 420 -30 0 1 {name=l10 lab=VDDH}
C {lab_pin.sym} 420 0 0 1 {name=l11 lab=VDDH}
T {mirror diode, gm/ID 9.5, 16x Lmin} 370 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=M10 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l12 lab=PC}
C {lab_pin.sym} 580 0 0 0 {name=l13 lab=PC}
C {lab_pin.sym} 620 -30 0 1 {name=l14 lab=PB}
C {lab_pin.sym} 620 0 0 1 {name=l15 lab=VDDH}
T {cascode bias diode, sets the mirror outputs at the VDS of M3} 570 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 0 0 0 {name=M4 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l16 lab=NA}
C {lab_pin.sym} 780 0 0 0 {name=l17 lab=PB}
C {lab_pin.sym} 820 -30 0 1 {name=l18 lab=VDDH}
C {lab_pin.sym} 820 0 0 1 {name=l19 lab=VDDH}
T {mirror, as M3} 770 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 0 0 0 {name=M19 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l20 lab=NB}
C {lab_pin.sym} 980 0 0 0 {name=l21 lab=PC}
C {lab_pin.sym} 1020 -30 0 1 {name=l22 lab=NA}
C {lab_pin.sym} 1020 0 0 1 {name=l23 lab=VDDH}
T {cascode, as M10} 970 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=R1 W=0.35 L=177 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l24 lab=NR0}
C {lab_pin.sym} 1200 30 0 1 {name=l25 lab=NR1}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=VSS}
T {PTAT resistor segment} 1170 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1400 0 0 0 {name=R2 W=0.35 L=177 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -30 0 1 {name=l27 lab=NR1}
C {lab_pin.sym} 1400 30 0 1 {name=l28 lab=NR2}
C {lab_pin.sym} 1380 0 0 0 {name=l29 lab=VSS}
T {segment, as R1} 1370 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=R3 W=0.35 L=177 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -30 0 1 {name=l30 lab=NR2}
C {lab_pin.sym} 1600 30 0 1 {name=l31 lab=NR3}
C {lab_pin.sym} 1580 0 0 0 {name=l32 lab=VSS}
T {segment, as R1} 1570 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1800 0 0 0 {name=R4 W=0.35 L=177 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -30 0 1 {name=l33 lab=NR3}
C {lab_pin.sym} 1800 30 0 1 {name=l34 lab=NR4}
C {lab_pin.sym} 1780 0 0 0 {name=l35 lab=VSS}
T {segment, as R1} 1770 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=R5 W=0.35 L=177 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -30 0 1 {name=l36 lab=NR4}
C {lab_pin.sym} 2000 30 0 1 {name=l37 lab=NR5}
C {lab_pin.sym} 1980 0 0 0 {name=l38 lab=VSS}
T {segment, as R1} 1970 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2200 0 0 0 {name=R6 W=0.35 L=177 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 -30 0 1 {name=l39 lab=NR5}
C {lab_pin.sym} 2200 30 0 1 {name=l40 lab=NR6}
C {lab_pin.sym} 2180 0 0 0 {name=l41 lab=VSS}
T {segment, as R1} 2170 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2400 0 0 0 {name=R7 W=0.35 L=177 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 -30 0 1 {name=l42 lab=NR6}
C {lab_pin.sym} 2400 30 0 1 {name=l43 lab=NR7}
C {lab_pin.sym} 2380 0 0 0 {name=l44 lab=VSS}
T {segment, as R1} 2370 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2600 0 0 0 {name=R8 W=0.35 L=177 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 -30 0 1 {name=l45 lab=NR7}
C {lab_pin.sym} 2600 30 0 1 {name=l46 lab=NR8}
C {lab_pin.sym} 2580 0 0 0 {name=l47 lab=VSS}
T {segment, as R1} 2570 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2800 0 0 0 {name=R9 W=0.35 L=177 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 -30 0 1 {name=l48 lab=NR8}
C {lab_pin.sym} 2800 30 0 1 {name=l49 lab=NR9}
C {lab_pin.sym} 2780 0 0 0 {name=l50 lab=VSS}
T {segment, as R1} 2770 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 3000 0 0 0 {name=R10 W=0.35 L=177 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000 -30 0 1 {name=l51 lab=NR9}
C {lab_pin.sym} 3000 30 0 1 {name=l52 lab=NR10}
C {lab_pin.sym} 2980 0 0 0 {name=l53 lab=VSS}
T {segment, as R1} 2970 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 3200 0 0 0 {name=R11 W=0.35 L=177 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3200 -30 0 1 {name=l54 lab=NR10}
C {lab_pin.sym} 3200 30 0 1 {name=l55 lab=NR11}
C {lab_pin.sym} 3180 0 0 0 {name=l56 lab=VSS}
T {segment, as R1} 3170 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 3400 0 0 0 {name=R12 W=0.35 L=177 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3400 -30 0 1 {name=l57 lab=NR11}
C {lab_pin.sym} 3400 30 0 1 {name=l58 lab=NR12}
C {lab_pin.sym} 3380 0 0 0 {name=l59 lab=VSS}
T {segment, as R1} 3370 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 3600 0 0 0 {name=R13 W=0.35 L=177 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3600 -30 0 1 {name=l60 lab=NR12}
C {lab_pin.sym} 3600 30 0 1 {name=l61 lab=NR13}
C {lab_pin.sym} 3580 0 0 0 {name=l62 lab=VSS}
T {segment, as R1} 3570 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 3800 0 0 0 {name=R14 W=0.35 L=177 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3800 -30 0 1 {name=l63 lab=NR13}
C {lab_pin.sym} 3800 30 0 1 {name=l64 lab=NR14}
C {lab_pin.sym} 3780 0 0 0 {name=l65 lab=VSS}
T {segment, as R1} 3770 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 4000 0 0 0 {name=R15 W=0.35 L=177 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4000 -30 0 1 {name=l66 lab=NR14}
C {lab_pin.sym} 4000 30 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 3980 0 0 0 {name=l68 lab=VSS}
T {segment, as R1} 3970 45 0 0 0.15 0.15 {}
T {START-UP} -40 190 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 300 0 0 {name=M5 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l73 lab=NB}
C {lab_pin.sym} -20 300 0 0 {name=l74 lab=START}
C {lab_pin.sym} 20 270 0 1 {name=l75 lab=VDDH}
C {lab_pin.sym} 20 300 0 1 {name=l76 lab=VDDH}
T {start-up injector, off once START is high} -30 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 300 0 0 {name=M6 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 330 0 1 {name=l77 lab=START}
C {lab_pin.sym} 180 300 0 0 {name=l78 lab=PB}
C {lab_pin.sym} 220 270 0 1 {name=l79 lab=VDDH}
C {lab_pin.sym} 220 300 0 1 {name=l80 lab=VDDH}
T {charges START from the bias} 170 345 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 300 0 0 {name=C3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 270 0 1 {name=l81 lab=START}
C {lab_pin.sym} 400 330 0 1 {name=l82 lab=VSS}
T {holds START low while VDDH ramps} 370 345 0 0 0.15 0.15 {}
T {SENSE LOAD} -40 490 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 600 0 0 {name=M7 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l83 lab=NL}
C {lab_pin.sym} -20 600 0 0 {name=l84 lab=PB}
C {lab_pin.sym} 20 570 0 1 {name=l85 lab=VDDH}
C {lab_pin.sym} 20 600 0 1 {name=l86 lab=VDDH}
T {slow load, 1 unit} -30 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 600 0 0 {name=M26 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 630 0 1 {name=l87 lab=SENSE}
C {lab_pin.sym} 180 600 0 0 {name=l88 lab=PC}
C {lab_pin.sym} 220 570 0 1 {name=l89 lab=NL}
C {lab_pin.sym} 220 600 0 1 {name=l90 lab=VDDH}
T {cascode, as M10} 170 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 600 0 0 {name=M8a W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=l91 lab=NH01}
C {lab_pin.sym} 380 600 0 0 {name=l92 lab=PB}
C {lab_pin.sym} 420 570 0 1 {name=l93 lab=VDDH}
C {lab_pin.sym} 420 600 0 1 {name=l94 lab=VDDH}
T {hysteresis leg segment, long for a fraction of a unit} 370 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 600 0 0 {name=M8b W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 630 0 1 {name=l95 lab=NH1}
C {lab_pin.sym} 580 600 0 0 {name=l96 lab=PB}
C {lab_pin.sym} 620 570 0 1 {name=l97 lab=NH01}
C {lab_pin.sym} 620 600 0 1 {name=l98 lab=VDDH}
T {segment, as M8a} 570 645 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 600 0 0 {name=M9 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 630 0 1 {name=l99 lab=SENSE}
C {lab_pin.sym} 780 600 0 0 {name=l100 lab=GOOD}
C {lab_pin.sym} 820 570 0 1 {name=l101 lab=NH1}
C {lab_pin.sym} 820 600 0 1 {name=l102 lab=VDDH}
T {switch, on while the rail is bad} 770 645 0 0 0.15 0.15 {}
T {REPLICA} -40 790 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 900 0 0 {name=M20 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l105 lab=SENSE}
C {lab_pin.sym} -20 900 0 0 {name=l106 lab=VDD}
C {lab_pin.sym} 20 930 0 1 {name=l107 lab=NS1}
C {lab_pin.sym} 20 900 0 1 {name=l108 lab=VSS}
T {slow replica cascode, one of three segments} -30 945 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 900 0 0 {name=M21 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 870 0 1 {name=l109 lab=NS1}
C {lab_pin.sym} 180 900 0 0 {name=l110 lab=VDD}
C {lab_pin.sym} 220 930 0 1 {name=l111 lab=NS2}
C {lab_pin.sym} 220 900 0 1 {name=l112 lab=VSS}
T {segment, as M20} 170 945 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 900 0 0 {name=M22 W=0.42 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l113 lab=NS2}
C {lab_pin.sym} 380 900 0 0 {name=l114 lab=VDD}
C {lab_pin.sym} 420 930 0 1 {name=l115 lab=NT1}
C {lab_pin.sym} 420 900 0 1 {name=l116 lab=VSS}
T {segment, as M20} 370 945 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=M30 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 870 0 1 {name=l117 lab=NT1}
C {lab_pin.sym} 580 900 0 0 {name=l118 lab=VDD}
C {lab_pin.sym} 620 930 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 620 900 0 1 {name=l120 lab=VSS}
T {slow replica thin device} 570 945 0 0 0.15 0.15 {}
T {FAST PATH} -40 1090 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1200 0 0 {name=M70 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l121 lab=PBF}
C {lab_pin.sym} -20 1200 0 0 {name=l122 lab=NB}
C {lab_pin.sym} 20 1230 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l124 lab=VSS}
T {one unit from NB, a copy of M1, so the fast mirrors stay off PB} -30 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 1200 0 0 {name=M71 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 1230 0 1 {name=l125 lab=PBF}
C {lab_pin.sym} 180 1200 0 0 {name=l126 lab=PBF}
C {lab_pin.sym} 220 1170 0 1 {name=l127 lab=VDDH}
C {lab_pin.sym} 220 1200 0 1 {name=l128 lab=VDDH}
T {fast path diode, short so that PBF is light and settles fast} 170 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1200 0 0 {name=M15 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 1230 0 1 {name=l129 lab=NW}
C {lab_pin.sym} 380 1200 0 0 {name=l130 lab=PDH}
C {lab_pin.sym} 420 1170 0 1 {name=l131 lab=VDDH}
C {lab_pin.sym} 420 1200 0 1 {name=l132 lab=VDDH}
T {fast path supply, off in power-down} 370 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1200 0 0 {name=M11 W=33.6 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 1230 0 1 {name=l133 lab=NK}
C {lab_pin.sym} 580 1200 0 0 {name=l134 lab=PBF}
C {lab_pin.sym} 620 1170 0 1 {name=l135 lab=NW}
C {lab_pin.sym} 620 1200 0 1 {name=l136 lab=VDDH}
T {80 widths of M71, about 16 times its current at tt since its wide fingers sit at a lower threshold} 570 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1200 0 0 {name=M27 W=2.1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 1230 0 1 {name=l137 lab=FAST}
C {lab_pin.sym} 780 1200 0 0 {name=l138 lab=PC}
C {lab_pin.sym} 820 1170 0 1 {name=l139 lab=NK}
C {lab_pin.sym} 820 1200 0 1 {name=l140 lab=VDDH}
T {cascode, W/L of M10 scaled, short to keep FAST light} 770 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 1200 0 0 {name=M12 W=10.08 L=2 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 1230 0 1 {name=l141 lab=NH2}
C {lab_pin.sym} 980 1200 0 0 {name=l142 lab=PBF}
C {lab_pin.sym} 1020 1170 0 1 {name=l143 lab=NW}
C {lab_pin.sym} 1020 1200 0 1 {name=l144 lab=VDDH}
T {hysteresis leg, 30% of M11} 970 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1200 0 0 {name=M13 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 1 {name=l145 lab=FAST}
C {lab_pin.sym} 1180 1200 0 0 {name=l146 lab=FAST_GOOD}
C {lab_pin.sym} 1220 1170 0 1 {name=l147 lab=NH2}
C {lab_pin.sym} 1220 1200 0 1 {name=l148 lab=VDDH}
T {switch, on while the rail is bad} 1170 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 1200 0 0 {name=M31 W=0.42 L=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 1 {name=l149 lab=FAST}
C {lab_pin.sym} 1380 1200 0 0 {name=l150 lab=VDD}
C {lab_pin.sym} 1420 1230 0 1 {name=l151 lab=NT2}
C {lab_pin.sym} 1420 1200 0 1 {name=l152 lab=VSS}
T {fast replica cascode, length sets the trip} 1370 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=M32 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l153 lab=NT2}
C {lab_pin.sym} 1580 1200 0 0 {name=l154 lab=VDD}
C {lab_pin.sym} 1620 1230 0 1 {name=l155 lab=NT3}
C {lab_pin.sym} 1620 1200 0 1 {name=l156 lab=VSS}
T {fast replica thin device} 1570 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 1200 0 0 {name=M33 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 1 {name=l157 lab=NT3}
C {lab_pin.sym} 1780 1200 0 0 {name=l158 lab=PDHB}
C {lab_pin.sym} 1820 1230 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 1820 1200 0 1 {name=l160 lab=VSS}
T {fast replica enable} 1770 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 1200 0 0 {name=M34 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l161 lab=FAST}
C {lab_pin.sym} 1980 1200 0 0 {name=l162 lab=PDH}
C {lab_pin.sym} 2020 1230 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 2020 1200 0 1 {name=l164 lab=VSS}
T {holds FAST low in power-down} 1970 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 1200 0 0 {name=M35 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 1230 0 1 {name=l165 lab=NF}
C {lab_pin.sym} 2180 1200 0 0 {name=l166 lab=PB}
C {lab_pin.sym} 2220 1170 0 1 {name=l167 lab=VDDH}
C {lab_pin.sym} 2220 1200 0 1 {name=l168 lab=VDDH}
T {starves the pull-up, as M40} 2170 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 1200 0 0 {name=M36 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 1230 0 1 {name=l169 lab=FAST_GOOD}
C {lab_pin.sym} 2380 1200 0 0 {name=l170 lab=FAST}
C {lab_pin.sym} 2420 1170 0 1 {name=l171 lab=NF}
C {lab_pin.sym} 2420 1200 0 1 {name=l172 lab=VDDH}
T {inverter pull-up, minimum size, its current set by M35} 2370 1245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 1200 0 0 {name=M37 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2620 1170 0 1 {name=l173 lab=FAST_GOOD}
C {lab_pin.sym} 2580 1200 0 0 {name=l174 lab=FAST}
C {lab_pin.sym} 2620 1230 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 2620 1200 0 1 {name=l176 lab=VSS}
T {no threshold lift, so FAST swings less than SENSE} 2570 1245 0 0 0.15 0.15 {}
T {DECISION} -40 1390 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1500 0 0 {name=M40 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l183 lab=NG}
C {lab_pin.sym} -20 1500 0 0 {name=l184 lab=PB}
C {lab_pin.sym} 20 1470 0 1 {name=l185 lab=VDDH}
C {lab_pin.sym} 20 1500 0 1 {name=l186 lab=VDDH}
T {starves the pull-up, so GOOD needs the bias} -30 1545 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 1500 0 0 {name=M41 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 1530 0 1 {name=l187 lab=GOOD}
C {lab_pin.sym} 180 1500 0 0 {name=l188 lab=SENSE}
C {lab_pin.sym} 220 1470 0 1 {name=l189 lab=NG}
C {lab_pin.sym} 220 1500 0 1 {name=l190 lab=VDDH}
T {inverter pull-up, minimum size, its current set by M40} 170 1545 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1500 0 0 {name=M42 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 1470 0 1 {name=l191 lab=GOOD}
C {lab_pin.sym} 380 1500 0 0 {name=l192 lab=SENSE}
C {lab_pin.sym} 420 1530 0 1 {name=l193 lab=NC}
C {lab_pin.sym} 420 1500 0 1 {name=l194 lab=VSS}
T {unstarved, fast toward bad} 370 1545 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1500 0 0 {name=M43 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 1530 0 1 {name=l195 lab=BAD}
C {lab_pin.sym} 580 1500 0 0 {name=l196 lab=GOOD}
C {lab_pin.sym} 620 1470 0 1 {name=l197 lab=VDDH}
C {lab_pin.sym} 620 1500 0 1 {name=l198 lab=VDDH}
T {unstarved pull-up, holds BAD without bias} 570 1545 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1500 0 0 {name=M49 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 1530 0 1 {name=l199 lab=BAD}
C {lab_pin.sym} 780 1500 0 0 {name=l200 lab=FAST_GOOD}
C {lab_pin.sym} 820 1470 0 1 {name=l201 lab=VDDH}
C {lab_pin.sym} 820 1500 0 1 {name=l202 lab=VDDH}
T {fast path into the OR} 770 1545 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 1500 0 0 {name=M44 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 1470 0 1 {name=l203 lab=BAD}
C {lab_pin.sym} 980 1500 0 0 {name=l204 lab=GOOD}
C {lab_pin.sym} 1020 1530 0 1 {name=l205 lab=NN}
C {lab_pin.sym} 1020 1500 0 1 {name=l206 lab=VSS}
T {NAND input, minimum size, the current is set by M45} 970 1545 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1500 0 0 {name=M39 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 1 {name=l207 lab=NN}
C {lab_pin.sym} 1180 1500 0 0 {name=l208 lab=FAST_GOOD}
C {lab_pin.sym} 1220 1530 0 1 {name=l209 lab=ND}
C {lab_pin.sym} 1220 1500 0 1 {name=l210 lab=VSS}
T {NAND input, as M44} 1170 1545 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 1500 0 0 {name=M45 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 1470 0 1 {name=l211 lab=ND}
C {lab_pin.sym} 1380 1500 0 0 {name=l212 lab=NB}
C {lab_pin.sym} 1420 1530 0 1 {name=l213 lab=VSS}
C {lab_pin.sym} 1420 1500 0 1 {name=l214 lab=VSS}
T {starved pull-down, needs the bias} 1370 1545 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 1500 0 0 {name=M48 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 1 {name=l219 lab=NC}
C {lab_pin.sym} 1980 1500 0 0 {name=l220 lab=NC}
C {lab_pin.sym} 2020 1530 0 1 {name=l221 lab=VSS}
C {lab_pin.sym} 2020 1500 0 1 {name=l222 lab=VSS}
T {diode, lifts the SENSE threshold above the VDS at which the replica saturates} 1970 1545 0 0 0.15 0.15 {}
T {VDDH SENSE} -40 1690 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1800 0 0 {name=M80 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1830 0 1 {name=l223 lab=NV0}
C {lab_pin.sym} -20 1800 0 0 {name=l224 lab=PDH}
C {lab_pin.sym} 20 1770 0 1 {name=l225 lab=VDDH}
C {lab_pin.sym} 20 1800 0 1 {name=l226 lab=VDDH}
T {switch, off in power-down so the stack draws nothing} -30 1845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1800 0 0 {name=M81 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 1770 0 1 {name=l227 lab=NV0}
C {lab_pin.sym} 180 1800 0 0 {name=l228 lab=NV0}
C {lab_pin.sym} 220 1830 0 1 {name=l229 lab=NV1}
C {lab_pin.sym} 220 1800 0 1 {name=l230 lab=VSS}
T {stack diode, two with the reader set the VDDH trip} 170 1845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1800 0 0 {name=M82 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 1770 0 1 {name=l231 lab=NV1}
C {lab_pin.sym} 380 1800 0 0 {name=l232 lab=NV1}
C {lab_pin.sym} 420 1830 0 1 {name=l233 lab=HS}
C {lab_pin.sym} 420 1800 0 1 {name=l234 lab=VSS}
T {as M81} 370 1845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1800 0 0 {name=M84 W=12 L=2 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 1770 0 1 {name=l235 lab=HS}
C {lab_pin.sym} 580 1800 0 0 {name=l236 lab=NB}
C {lab_pin.sym} 620 1830 0 1 {name=l237 lab=VSS}
C {lab_pin.sym} 620 1800 0 1 {name=l238 lab=VSS}
T {sink, three units} 570 1845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1800 0 0 {name=M85 W=8 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 1770 0 1 {name=l239 lab=NH4}
C {lab_pin.sym} 780 1800 0 0 {name=l240 lab=NB}
C {lab_pin.sym} 820 1830 0 1 {name=l241 lab=VSS}
C {lab_pin.sym} 820 1800 0 1 {name=l242 lab=VSS}
T {hysteresis leg, two units} 770 1845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 1800 0 0 {name=M86 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 1770 0 1 {name=l243 lab=HS}
C {lab_pin.sym} 980 1800 0 0 {name=l244 lab=HSB}
C {lab_pin.sym} 1020 1830 0 1 {name=l245 lab=NH4}
C {lab_pin.sym} 1020 1800 0 1 {name=l246 lab=VSS}
T {switch, on while VDDH is low} 970 1845 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1800 0 0 {name=M87 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=l247 lab=HSB}
C {lab_pin.sym} 1180 1800 0 0 {name=l248 lab=HS}
C {lab_pin.sym} 1220 1830 0 1 {name=l249 lab=VSS}
C {lab_pin.sym} 1220 1800 0 1 {name=l250 lab=VSS}
T {reader, its threshold adds to the stack} 1170 1845 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 1800 0 0 {name=M88 W=6.72 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 1830 0 1 {name=l251 lab=HSB}
C {lab_pin.sym} 1380 1800 0 0 {name=l252 lab=PB}
C {lab_pin.sym} 1420 1770 0 1 {name=l253 lab=VDDH}
C {lab_pin.sym} 1420 1800 0 1 {name=l254 lab=VDDH}
T {reader load, sixteen units so HSB rises within a microsecond of a VDDH dip} 1370 1845 0 0 0.15 0.15 {}
T {RAIL_OK} -40 1990 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2100 0 0 {name=M90 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2130 0 1 {name=l259 lab=NG1}
C {lab_pin.sym} -20 2100 0 0 {name=l260 lab=CLAMP}
C {lab_pin.sym} 20 2070 0 1 {name=l261 lab=VDDH}
C {lab_pin.sym} 20 2100 0 1 {name=l262 lab=VDDH}
T {NOR of CLAMP and HSB, series pull-ups} -30 2145 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 2100 0 0 {name=M91 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 2130 0 1 {name=l263 lab=GOODH}
C {lab_pin.sym} 180 2100 0 0 {name=l264 lab=HSB}
C {lab_pin.sym} 220 2070 0 1 {name=l265 lab=NG1}
C {lab_pin.sym} 220 2100 0 1 {name=l266 lab=VDDH}
T {as M90} 170 2145 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 2100 0 0 {name=M92 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 2070 0 1 {name=l267 lab=GOODH}
C {lab_pin.sym} 380 2100 0 0 {name=l268 lab=CLAMP}
C {lab_pin.sym} 420 2130 0 1 {name=l269 lab=VSS}
C {lab_pin.sym} 420 2100 0 1 {name=l270 lab=VSS}
T {NOR pull-down} 370 2145 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 2100 0 0 {name=M93 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 2070 0 1 {name=l271 lab=GOODH}
C {lab_pin.sym} 580 2100 0 0 {name=l272 lab=HSB}
C {lab_pin.sym} 620 2130 0 1 {name=l273 lab=VSS}
C {lab_pin.sym} 620 2100 0 1 {name=l274 lab=VSS}
T {as M92} 570 2145 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 2100 0 0 {name=M94 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 2130 0 1 {name=l275 lab=GOODHB}
C {lab_pin.sym} 780 2100 0 0 {name=l276 lab=GOODH}
C {lab_pin.sym} 820 2070 0 1 {name=l277 lab=VDDH}
C {lab_pin.sym} 820 2100 0 1 {name=l278 lab=VDDH}
T {inverter for the active pull-down} 770 2145 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 2100 0 0 {name=M95 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 2070 0 1 {name=l279 lab=GOODHB}
C {lab_pin.sym} 980 2100 0 0 {name=l280 lab=GOODH}
C {lab_pin.sym} 1020 2130 0 1 {name=l281 lab=VSS}
C {lab_pin.sym} 1020 2100 0 1 {name=l282 lab=VSS}
T {as M94} 970 2145 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 2100 0 0 {name=M46 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 1 {name=l283 lab=VDD}
C {lab_pin.sym} 1180 2100 0 0 {name=l284 lab=GOODH}
C {lab_pin.sym} 1220 2130 0 1 {name=l285 lab=RAIL_OK}
C {lab_pin.sym} 1220 2100 0 1 {name=l286 lab=VSS}
T {follower, RAIL_OK rises only on GOODH} 1170 2145 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 2100 0 0 {name=M47 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 2070 0 1 {name=l287 lab=RAIL_OK}
C {lab_pin.sym} 1380 2100 0 0 {name=l288 lab=GOODHB}
C {lab_pin.sym} 1420 2130 0 1 {name=l289 lab=VSS}
C {lab_pin.sym} 1420 2100 0 1 {name=l290 lab=VSS}
T {active pull-down while VDDH is up} 1370 2145 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2100 0 0 {name=M96a W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2070 0 1 {name=l291 lab=RAIL_OK}
C {lab_pin.sym} 1580 2100 0 0 {name=l292 lab=VDD}
C {lab_pin.sym} 1620 2130 0 1 {name=l293 lab=ND1}
C {lab_pin.sym} 1620 2100 0 1 {name=l294 lab=VSS}
T {default pull-down from a thin threshold, on as VDD ramps; four in series for about 2 uA} 1570 2145 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2100 0 0 {name=M96b W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2070 0 1 {name=l295 lab=ND1}
C {lab_pin.sym} 1780 2100 0 0 {name=l296 lab=VDD}
C {lab_pin.sym} 1820 2130 0 1 {name=l297 lab=ND2}
C {lab_pin.sym} 1820 2100 0 1 {name=l298 lab=VSS}
T {as M96a} 1770 2145 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2100 0 0 {name=M96c W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2070 0 1 {name=l299 lab=ND2}
C {lab_pin.sym} 1980 2100 0 0 {name=l300 lab=VDD}
C {lab_pin.sym} 2020 2130 0 1 {name=l301 lab=ND3}
C {lab_pin.sym} 2020 2100 0 1 {name=l302 lab=VSS}
T {as M96a} 1970 2145 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 2100 0 0 {name=M96d W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 2070 0 1 {name=l303 lab=ND3}
C {lab_pin.sym} 2180 2100 0 0 {name=l304 lab=VDD}
C {lab_pin.sym} 2220 2130 0 1 {name=l305 lab=VSS}
C {lab_pin.sym} 2220 2100 0 1 {name=l306 lab=VSS}
T {as M96a} 2170 2145 0 0 0.15 0.15 {}
T {PD LATCH} -40 2290 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=M50 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2430 0 1 {name=l309 lab=PDB}
C {lab_pin.sym} -20 2400 0 0 {name=l310 lab=PD}
C {lab_pin.sym} 20 2370 0 1 {name=l311 lab=VDD}
C {lab_pin.sym} 20 2400 0 1 {name=l312 lab=VDD}
T {PD inverter} -30 2445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2400 0 0 {name=M51 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2370 0 1 {name=l313 lab=PDB}
C {lab_pin.sym} 180 2400 0 0 {name=l314 lab=PD}
C {lab_pin.sym} 220 2430 0 1 {name=l315 lab=VSS}
C {lab_pin.sym} 220 2400 0 1 {name=l316 lab=VSS}
T {minimum size, M50 at twice its width for the PMOS mobility} 170 2445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 2400 0 0 {name=M52 W=0.42 L=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 2430 0 1 {name=l317 lab=PDHB}
C {lab_pin.sym} 380 2400 0 0 {name=l318 lab=PDH}
C {lab_pin.sym} 420 2370 0 1 {name=l319 lab=VDDH}
C {lab_pin.sym} 420 2400 0 1 {name=l320 lab=VDDH}
T {unstarved latch pull-up, long for 3:1} 370 2445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 2400 0 0 {name=M53 W=0.42 L=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 2430 0 1 {name=l321 lab=PDH}
C {lab_pin.sym} 580 2400 0 0 {name=l322 lab=PDHB}
C {lab_pin.sym} 620 2370 0 1 {name=l323 lab=VDDH}
C {lab_pin.sym} 620 2400 0 1 {name=l324 lab=VDDH}
T {as M52} 570 2445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 2400 0 0 {name=M54 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 2370 0 1 {name=l325 lab=PDHB}
C {lab_pin.sym} 780 2400 0 0 {name=l326 lab=VDD}
C {lab_pin.sym} 820 2430 0 1 {name=l327 lab=NL1}
C {lab_pin.sym} 820 2400 0 1 {name=l328 lab=VSS}
T {cascode gated from VDD} 770 2445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2400 0 0 {name=M55 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2370 0 1 {name=l329 lab=NL1}
C {lab_pin.sym} 980 2400 0 0 {name=l330 lab=PD}
C {lab_pin.sym} 1020 2430 0 1 {name=l331 lab=VSS}
C {lab_pin.sym} 1020 2400 0 1 {name=l332 lab=VSS}
T {pull-down, 3:1 at ss, -40 C, 1.62 V, 5.5 V} 970 2445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 2400 0 0 {name=M56 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 1 {name=l333 lab=PDH}
C {lab_pin.sym} 1180 2400 0 0 {name=l334 lab=VDD}
C {lab_pin.sym} 1220 2430 0 1 {name=l335 lab=NL2}
C {lab_pin.sym} 1220 2400 0 1 {name=l336 lab=VSS}
T {cascode gated from VDD} 1170 2445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2400 0 0 {name=M57 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2370 0 1 {name=l337 lab=NL2}
C {lab_pin.sym} 1380 2400 0 0 {name=l338 lab=PDB}
C {lab_pin.sym} 1420 2430 0 1 {name=l339 lab=VSS}
C {lab_pin.sym} 1420 2400 0 1 {name=l340 lab=VSS}
T {pull-down, as M55} 1370 2445 0 0 0.15 0.15 {}
T {CLAMP OR} -40 2590 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2700 0 0 {name=M60 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2730 0 1 {name=l345 lab=NO}
C {lab_pin.sym} -20 2700 0 0 {name=l346 lab=PDH}
C {lab_pin.sym} 20 2670 0 1 {name=l347 lab=VDDH}
C {lab_pin.sym} 20 2700 0 1 {name=l348 lab=VDDH}
T {NOR series pull-ups, wider than M62, M63 since they stack} -30 2745 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 2700 0 0 {name=M61 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 2730 0 1 {name=l349 lab=CLAMPB}
C {lab_pin.sym} 180 2700 0 0 {name=l350 lab=BAD}
C {lab_pin.sym} 220 2670 0 1 {name=l351 lab=NO}
C {lab_pin.sym} 220 2700 0 1 {name=l352 lab=VDDH}
T {as M60} 170 2745 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 2700 0 0 {name=M62 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 2670 0 1 {name=l353 lab=CLAMPB}
C {lab_pin.sym} 380 2700 0 0 {name=l354 lab=PDH}
C {lab_pin.sym} 420 2730 0 1 {name=l355 lab=VSS}
C {lab_pin.sym} 420 2700 0 1 {name=l356 lab=VSS}
T {NOR pull-down, minimum size, either input alone pulls CLAMPB low} 370 2745 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 2700 0 0 {name=M63 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 2670 0 1 {name=l357 lab=CLAMPB}
C {lab_pin.sym} 580 2700 0 0 {name=l358 lab=BAD}
C {lab_pin.sym} 620 2730 0 1 {name=l359 lab=VSS}
C {lab_pin.sym} 620 2700 0 1 {name=l360 lab=VSS}
T {as M62} 570 2745 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 2700 0 0 {name=M64 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 2730 0 1 {name=l361 lab=CLAMP}
C {lab_pin.sym} 780 2700 0 0 {name=l362 lab=CLAMPB}
C {lab_pin.sym} 820 2670 0 1 {name=l363 lab=VDDH}
C {lab_pin.sym} 820 2700 0 1 {name=l364 lab=VDDH}
T {drives the clamp gate} 770 2745 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 2700 0 0 {name=M65 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 2670 0 1 {name=l365 lab=CLAMP}
C {lab_pin.sym} 980 2700 0 0 {name=l366 lab=CLAMPB}
C {lab_pin.sym} 1020 2730 0 1 {name=l367 lab=VSS}
C {lab_pin.sym} 1020 2700 0 1 {name=l368 lab=VSS}
T {CLAMP pull-down, half of M64; it also discharges C17 when PD falls} 970 2745 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 2700 0 0 {name=C17 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 2670 0 1 {name=l373 lab=VDDH}
C {lab_pin.sym} 1600 2730 0 1 {name=l374 lab=CLAMP}
T {carries CLAMP up with VDDH before any thick device conducts} 1570 2745 0 0 0.15 0.15 {}
