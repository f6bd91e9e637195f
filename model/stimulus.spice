* SUPPLIES
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}

* CORE INPUTS THROUGH BUFFERS
* PD is released at 10 ns, and the second pair of IN edges (500 ns and 550 ns)
* is the one measured, so that the reference current has settled.
vpd_src pd_src 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
xbpd pd_src 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
vin_src in_src 0 pwl(0 0 400n 0 400.1n {vdd} 450n {vdd} 450.1n 0 500n 0 500.1n {vdd} 550n {vdd} 550.1n 0)
xbin in_src 0 0 vdd vdd in sky130_fd_sc_hd__buf_2
vhold_src hold_src 0 0
xbhold hold_src 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
