v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -80 60 -80 60 0 -60 0 -60 -80 {}
T {@symname} 0 -100 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 5 0 0 0.2 0.2 {hcenter=true}
L 4 -80 -60 -60 -60 {}
B 5 -82.5 -62.5 -77.5 -58.5 {name=VDDH dir=in}
T {VDDH} -55 -64 0 0 0.2 0.2 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -38.5 {name=VSS dir=in}
T {VSS} -55 -44 0 0 0.2 0.2 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -18.5 {name=IN dir=in}
T {IN} -55 -24 0 0 0.2 0.2 {}
L 4 60 -60 80 -60 {}
B 5 77.5 -62.5 82.5 -58.5 {name=ROW dir=out}
T {ROW} 55 -64 0 1 0.2 0.2 {}

