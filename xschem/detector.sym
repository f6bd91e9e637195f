v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -20 -70 20 -70 {}
L 4 -80 -50 -100 -50 {}
L 4 -80 -30 -100 -30 {}
L 4 -80 -10 -100 -10 {}
L 4 -80 10 -100 10 {}
L 4 80 -10 100 -10 {}
L 4 80 10 100 10 {}
B 4 -80 -70 80 70 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=VDDH dir=inout}
B 5 -102.5 -32.5 -97.5 -27.5 {name=VSS dir=inout}
B 5 -102.5 -12.5 -97.5 -7.5 {name=VDD dir=inout}
B 5 -102.5 7.5 -97.5 12.5 {name=PD dir=in}
B 5 97.5 -12.5 102.5 -7.5 {name=CLAMP dir=out}
B 5 97.5 7.5 102.5 12.5 {name=RAIL_OK dir=out}
T {VDDH} -75 -54 0 0 0.2 0.2 {}
T {VSS} -75 -34 0 0 0.2 0.2 {}
T {VDD} -75 -14 0 0 0.2 0.2 {}
T {PD} -75 6 0 0 0.2 0.2 {}
T {CLAMP} 75 -14 0 1 0.2 0.2 {}
T {RAIL_OK} 75 6 0 1 0.2 0.2 {}
T {@symname} 0 -90 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 75 0 0 0.2 0.2 {hcenter=true}
