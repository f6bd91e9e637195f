* Test input for bench/reference_noise_strips.py, written for the project: a drawn-style
* detector with two strips of the kit's fixed-width cell and a dummy strip on VSS.
.subckt detector VDDH VSS VDD PD CLAMP RAIL_OK
X0 rl net_1 VSS sky130_fd_pr__res_high_po_0p35 l=200
X1 net_1 e3 VSS sky130_fd_pr__res_high_po_0p35 l=200
X2 VSS VSS VSS sky130_fd_pr__res_high_po_0p35 l=200
X3 a b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
.ends
