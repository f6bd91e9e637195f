* ADARS top level

.subckt adars VDD VDDH VSS IN PD CLK WAKE_COUNT0 WAKE_COUNT1 WAKE_COUNT2
+ WAKE_COUNT3 WAKE_COUNT4 WAKE_COUNT5 ROW

* CORE SIDE
xbias VDD VSS PD IBN bias
xsequencer VDD VSS CLK PD RAIL_OK WAKE_COUNT0 WAKE_COUNT1 WAKE_COUNT2
+ WAKE_COUNT3 WAKE_COUNT4 WAKE_COUNT5 HOLD wake_sequencer

* 5 V SIDE
xshifter VDD VDDH VSS IN HOLD IBN CLAMP OUT level_shifter
xdetector VDDH VSS VDD PD CLAMP RAIL_OK detector
xdriver VDDH VSS OUT ROW driver

.ends adars
