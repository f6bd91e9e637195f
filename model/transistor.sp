ADARS model fit, signal path on transistors into the real row

* CORNER AND BLOCKS
.include header.spice
.include cells.spice
.include kit.spice
.include stimulus.spice

* CLAMP TIED LOW
xtie 0 0 vdd vdd tie_high clamp sky130_fd_sc_hd__conb_1

* BLOCKS AND ROW
xbias vdd 0 pd ibn bias
xshifter vdd vddh 0 in hold ibn clamp out level_shifter
xdriver vddh 0 out row driver
rrow row far 500
crow far 0 2p

.tran 20p 600n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(in) v(far)
run
wrdata transistor.txt v(in) v(far)
.endc
.end
