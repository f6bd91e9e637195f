v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {GATING (core rail)} -1200 -720 0 0 0.35 0.35 {}
T {CASCODED PULL-DOWNS} -400 -120 0 0 0.35 0.35 {}
T {STARVED LATCH (VDDH)} -400 -720 0 0 0.35 0.35 {}
T {CLAMP} 560 -120 0 0 0.35 0.35 {}
C {ipin.sym} -1400 -800 0 0 {name=p1 lab=VDD}
C {ipin.sym} -1400 -780 0 0 {name=p2 lab=VDDH}
C {ipin.sym} -1400 -760 0 0 {name=p3 lab=VSS}
C {ipin.sym} -1400 -740 0 0 {name=p4 lab=IN}
C {ipin.sym} -1400 -720 0 0 {name=p5 lab=HOLD}
C {iopin.sym} -1400 -700 0 0 {name=p6 lab=IBN}
C {ipin.sym} -1400 -680 0 0 {name=p7 lab=CLAMP}
C {opin.sym} -1300 -800 0 0 {name=p8 lab=OUT}
T {input inverter, light load on IN} -1180 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1200 -600 0 0 {name=MINVP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1180 -630 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -1220 -600 0 0 {name=l2 lab=IN}
C {lab_pin.sym} -1180 -570 0 1 {name=l3 lab=IN_B}
C {lab_pin.sym} -1180 -600 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1200 -480 0 0 {name=MINVN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1180 -510 0 1 {name=l5 lab=IN_B}
C {lab_pin.sym} -1220 -480 0 0 {name=l6 lab=IN}
C {lab_pin.sym} -1180 -450 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -1180 -480 0 1 {name=l8 lab=VSS}
T {NOR2 gives INP = IN and not HOLD; series PMOS 4x the NMOS} -1000 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -600 0 0 {name=MNORP1 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 -630 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -1020 -600 0 0 {name=l10 lab=HOLD}
C {lab_pin.sym} -980 -570 0 1 {name=l11 lab=NOR_MID}
C {lab_pin.sym} -980 -600 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -480 0 0 {name=MNORP2 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 -510 0 1 {name=l13 lab=NOR_MID}
C {lab_pin.sym} -1020 -480 0 0 {name=l14 lab=IN_B}
C {lab_pin.sym} -980 -450 0 1 {name=l15 lab=INP}
C {lab_pin.sym} -980 -480 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1000 -360 0 0 {name=MNORN1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 -390 0 1 {name=l17 lab=INP}
C {lab_pin.sym} -1020 -360 0 0 {name=l18 lab=IN_B}
C {lab_pin.sym} -980 -330 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} -980 -360 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -1000 -240 0 0 {name=MNORN2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 -270 0 1 {name=l21 lab=INP}
C {lab_pin.sym} -1020 -240 0 0 {name=l22 lab=HOLD}
C {lab_pin.sym} -980 -210 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} -980 -240 0 1 {name=l24 lab=VSS}
T {INN inverter, drives the 4 um OUT pull-down} -800 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 -600 0 0 {name=MINNP W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 -630 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} -820 -600 0 0 {name=l26 lab=INP}
C {lab_pin.sym} -780 -570 0 1 {name=l27 lab=INN}
C {lab_pin.sym} -780 -600 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -800 -480 0 0 {name=MINNN W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 -510 0 1 {name=l29 lab=INN}
C {lab_pin.sym} -820 -480 0 0 {name=l30 lab=INP}
C {lab_pin.sym} -780 -450 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} -780 -480 0 1 {name=l32 lab=VSS}
T {mirror reference, gm/ID 6.7 at 4 uA, 2x Lmin} -400 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 -600 0 0 {name=MREF W=2 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 -630 0 1 {name=l33 lab=VDDH}
C {lab_pin.sym} -420 -600 0 0 {name=l34 lab=IBN}
C {lab_pin.sym} -380 -570 0 1 {name=l35 lab=IBN}
C {lab_pin.sym} -380 -600 0 1 {name=l36 lab=VDDH}
T {current limits, 12x the reference, same L as MREF} -200 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 -600 0 0 {name=MLIMB W=24 L=1 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -180 -630 0 1 {name=l37 lab=VDDH}
C {lab_pin.sym} -220 -600 0 0 {name=l38 lab=IBN}
C {lab_pin.sym} -180 -570 0 1 {name=l39 lab=TOP_B}
C {lab_pin.sym} -180 -600 0 1 {name=l40 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -600 0 0 {name=MLIM W=24 L=1 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -630 0 1 {name=l41 lab=VDDH}
C {lab_pin.sym} 180 -600 0 0 {name=l42 lab=IBN}
C {lab_pin.sym} 220 -570 0 1 {name=l43 lab=TOP}
C {lab_pin.sym} 220 -600 0 1 {name=l44 lab=VDDH}
T {latch pair, gm/ID 4 at the 42 uA limit} -200 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 -360 0 0 {name=MLATB W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -180 -390 0 1 {name=l45 lab=TOP_B}
C {lab_pin.sym} -220 -360 0 0 {name=l46 lab=OUT}
C {lab_pin.sym} -180 -330 0 1 {name=l47 lab=OUTB}
C {lab_pin.sym} -180 -360 0 1 {name=l48 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -360 0 0 {name=MLAT W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -390 0 1 {name=l49 lab=TOP}
C {lab_pin.sym} 180 -360 0 0 {name=l50 lab=OUTB}
C {lab_pin.sym} 220 -330 0 1 {name=l51 lab=OUT}
C {lab_pin.sym} 220 -360 0 1 {name=l52 lab=VDDH}
T {cascodes gated from VDD, pull-down 13x the limit at ss_hot} -200 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 0 0 0 {name=MCASB W=12 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -180 -30 0 1 {name=l53 lab=OUTB}
C {lab_pin.sym} -220 0 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} -180 30 0 1 {name=l55 lab=FOOT_B}
C {lab_pin.sym} -180 0 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=MCAS W=12 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l57 lab=OUT}
C {lab_pin.sym} 180 0 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 220 30 0 1 {name=l59 lab=FOOT}
C {lab_pin.sym} 220 0 0 1 {name=l60 lab=VSS}
T {thin input switches, gm/ID high, drain kept below VDD by the cascode} -200 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 160 0 0 {name=MINB W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 130 0 1 {name=l61 lab=FOOT_B}
C {lab_pin.sym} -220 160 0 0 {name=l62 lab=INP}
C {lab_pin.sym} -180 190 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} -180 160 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 160 0 0 {name=MIN W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 130 0 1 {name=l65 lab=FOOT}
C {lab_pin.sym} 180 160 0 0 {name=l66 lab=INN}
C {lab_pin.sym} 220 190 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 220 160 0 1 {name=l68 lab=VSS}
T {clamp, overpowers the limit by 20x or more} 560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=MCLAMP W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l69 lab=OUT}
C {lab_pin.sym} 580 0 0 0 {name=l70 lab=CLAMP}
C {lab_pin.sym} 620 30 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l72 lab=VSS}
T {WIRE ESTIMATES} 800 -720 0 0 0.35 0.35 {}
