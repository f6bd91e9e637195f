ADARS model into the real row

* CORNER, KIT CELLS AND MODEL CARD
* pre_osdi loads adars.osdi from the folder of the run, where fit.py compiles it.
.include header.spice
.include kit.spice
.include card.spice
.include stimulus.spice

* MODEL AND ROW
ndut vdd vddh 0 in pd hold row adars
rrow row far 500
crow far 0 2p

.tran 20p 600n

.control
pre_osdi adars.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(in) v(far)
run
wrdata model.txt v(in) v(far)
.endc
.end
