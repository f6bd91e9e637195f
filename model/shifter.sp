ADARS model fit, level shifter loaded by the driver

* CORNER AND BLOCKS
* header.spice holds the corner's models, vdd and vddh, cells.spice the blocks'
* netlists and kit.spice the kit's buffer and tie cells. fit.py puts all three
* in its run folder, where each deck can be run again by hand.
.include header.spice
.include cells.spice
.include kit.spice
.include stimulus.spice

* CLAMP TIED LOW
xtie 0 0 vdd vdd tie_high clamp sky130_fd_sc_hd__conb_1

* BLOCKS
* The driver only loads OUT here, so its row is a bare 1 pF rather than the real one.
xbias vdd 0 pd ibn bias
xshifter vdd vddh 0 in hold ibn clamp out level_shifter
xdriver vddh 0 out row driver
crow row 0 1p

.tran 20p 600n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(in) v(out) v(xdriver.s1)
run
wrdata shifter.txt v(in) v(out) v(xdriver.s1)
.endc
.end
