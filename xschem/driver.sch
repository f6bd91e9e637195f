v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TAPERED CHAIN (VDDH), taper about 3.3 a stage} -800 -420 0 0 0.35 0.35 {}
C {ipin.sym} -1000 -500 0 0 {name=p1 lab=VDDH}
C {ipin.sym} -1000 -480 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1000 -460 0 0 {name=p3 lab=IN}
C {opin.sym} -900 -500 0 0 {name=p4 lab=ROW}
T {stage 1, strong NMOS to catch the slow latch rise early} -800 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -800 -300 0 0 {name=MP1 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -780 -330 0 1 {name=l1 lab=VDDH}
C {lab_pin.sym} -820 -300 0 0 {name=l2 lab=IN}
C {lab_pin.sym} -780 -270 0 1 {name=l3 lab=S1}
C {lab_pin.sym} -780 -300 0 1 {name=l4 lab=VDDH}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -800 -180 0 0 {name=MN1 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -780 -210 0 1 {name=l5 lab=S1}
C {lab_pin.sym} -820 -180 0 0 {name=l6 lab=IN}
C {lab_pin.sym} -780 -150 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -780 -180 0 1 {name=l8 lab=VSS}
T {stage 2, about three times stage 1, PMOS twice the NMOS for its mobility} -600 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -600 -300 0 0 {name=MP2 W=6 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -580 -330 0 1 {name=l9 lab=VDDH}
C {lab_pin.sym} -620 -300 0 0 {name=l10 lab=S1}
C {lab_pin.sym} -580 -270 0 1 {name=l11 lab=S2}
C {lab_pin.sym} -580 -300 0 1 {name=l12 lab=VDDH}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -600 -180 0 0 {name=MN2 W=3 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -580 -210 0 1 {name=l13 lab=S2}
C {lab_pin.sym} -620 -180 0 0 {name=l14 lab=S1}
C {lab_pin.sym} -580 -150 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -580 -180 0 1 {name=l16 lab=VSS}
T {PMOS predrive, fast rise and slow fall, so the final PMOS turns off first} -400 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 -300 0 0 {name=MP3P W=18 L=0.5 nf=3 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 -330 0 1 {name=l17 lab=VDDH}
C {lab_pin.sym} -420 -300 0 0 {name=l18 lab=S2}
C {lab_pin.sym} -380 -270 0 1 {name=l19 lab=GATE_P}
C {lab_pin.sym} -380 -300 0 1 {name=l20 lab=VDDH}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 -180 0 0 {name=MN3P W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 -210 0 1 {name=l21 lab=GATE_P}
C {lab_pin.sym} -420 -180 0 0 {name=l22 lab=S2}
C {lab_pin.sym} -380 -150 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} -380 -180 0 1 {name=l24 lab=VSS}
T {NMOS predrive, fast fall and slow rise, so the final NMOS turns off first} -200 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -200 -300 0 0 {name=MP3N W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -180 -330 0 1 {name=l25 lab=VDDH}
C {lab_pin.sym} -220 -300 0 0 {name=l26 lab=S2}
C {lab_pin.sym} -180 -270 0 1 {name=l27 lab=GATE_N}
C {lab_pin.sym} -180 -300 0 1 {name=l28 lab=VDDH}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 -180 0 0 {name=MN3N W=8 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -180 -210 0 1 {name=l29 lab=GATE_N}
C {lab_pin.sym} -220 -180 0 0 {name=l30 lab=S2}
C {lab_pin.sym} -180 -150 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} -180 -180 0 1 {name=l32 lab=VSS}
T {output PMOS, about 100 ohm over the edge at ss_hot} 0 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -300 0 0 {name=MP4 W=72 L=0.5 nf=8 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l33 lab=VDDH}
C {lab_pin.sym} -20 -300 0 0 {name=l34 lab=GATE_P}
C {lab_pin.sym} 20 -270 0 1 {name=l35 lab=ROW}
C {lab_pin.sym} 20 -300 0 1 {name=l36 lab=VDDH}
T {output NMOS, matched to the PMOS pull-up} 0 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -180 0 0 {name=MN4 W=36 L=0.5 nf=6 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -210 0 1 {name=l37 lab=ROW}
C {lab_pin.sym} -20 -180 0 0 {name=l38 lab=GATE_N}
C {lab_pin.sym} 20 -150 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 20 -180 0 1 {name=l40 lab=VSS}
T {WIRE ESTIMATES} 200 -420 0 0 0.35 0.35 {}
C {capa.sym} 200 -300 0 0 {name=CW1 m=1 value=2f}
C {lab_pin.sym} 200 -330 0 1 {name=l41 lab=S1}
C {lab_pin.sym} 200 -270 0 1 {name=l42 lab=VSS}
C {capa.sym} 300 -300 0 0 {name=CW2 m=1 value=4f}
C {lab_pin.sym} 300 -330 0 1 {name=l43 lab=S2}
C {lab_pin.sym} 300 -270 0 1 {name=l44 lab=VSS}
C {capa.sym} 400 -300 0 0 {name=CW3 m=1 value=10f}
C {lab_pin.sym} 400 -330 0 1 {name=l45 lab=GATE_P}
C {lab_pin.sym} 400 -270 0 1 {name=l46 lab=VSS}
C {capa.sym} 500 -300 0 0 {name=CW4 m=1 value=8f}
C {lab_pin.sym} 500 -330 0 1 {name=l47 lab=GATE_N}
C {lab_pin.sym} 500 -270 0 1 {name=l48 lab=VSS}
C {capa.sym} 600 -300 0 0 {name=CW5 m=1 value=20f}
C {lab_pin.sym} 600 -330 0 1 {name=l49 lab=ROW}
C {lab_pin.sym} 600 -270 0 1 {name=l50 lab=VSS}
