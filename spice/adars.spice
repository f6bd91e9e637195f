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

* WIRE ESTIMATES
* Route length in um times 0.085 fF/um, which is metal1 at its 0.14 um minimum
* width over substrate: 25.78 aF/um2 of area and 40.57 aF/um of fringe on each
* edge, the nominal values in the extraction section of the kit's Magic
* technology file. Metal2 gives 0.078 fF/um there, so one figure covers both.
* Coupling to neighbouring routes is left out.
.param wire_per_um=0.085f
cwire_pd PD VSS {250 * wire_per_um}             $ pin to bias, sequencer and detector
cwire_rail_ok RAIL_OK VSS {150 * wire_per_um}   $ detector to sequencer
cwire_ibn IBN VSS {100 * wire_per_um}           $ bias to level shifter
cwire_hold HOLD VSS {100 * wire_per_um}         $ sequencer to level shifter
cwire_in IN VSS {100 * wire_per_um}             $ pin to level shifter
cwire_clk CLK VSS {100 * wire_per_um}           $ pin to sequencer
cwire_clamp CLAMP VSS {50 * wire_per_um}        $ detector to level shifter
cwire_out OUT VSS {50 * wire_per_um}            $ level shifter to driver

.ends adars
