* ADARS model card
* fit.py sets every value below to its own fit at the corner it runs.
* In the repository the values below are an earlier tt fit (commit 07c267c, before
* the bandgap detector), not the present design's; the copy that fit.py writes
* into its run folder holds the corner's own fit.

* DETECTOR
.param trip_fall=1.1846
.param trip_rise=1.25538
.param tau_rail_fall=7.11892e-08
.param tau_rail_rise=7.07394e-06
.param tau_clamp_rise=7.69377e-09
.param tau_clamp_fall=2.65351e-09

* LEVEL SHIFTER
.param tau_shift_rise=4.38238e-10
.param tau_shift_fall=2.90084e-10
.param out_slew_rise=5.31849e+09
.param out_slew_fall=2.19955e+10
.param driver_threshold=0.4809

* DRIVER
.param tau_chain_rise=4.87731e-10
.param tau_chain_fall=8.00522e-10
.param r_pullup=99.2063
.param r_pulldown=75.2975

.model adars adars_model
+ trip_fall={trip_fall} trip_rise={trip_rise} tau_rail_fall={tau_rail_fall} tau_rail_rise={tau_rail_rise}
+ tau_clamp_rise={tau_clamp_rise} tau_clamp_fall={tau_clamp_fall}
+ tau_shift_rise={tau_shift_rise} tau_shift_fall={tau_shift_fall}
+ out_slew_rise={out_slew_rise} out_slew_fall={out_slew_fall} driver_threshold={driver_threshold}
+ tau_chain_rise={tau_chain_rise} tau_chain_fall={tau_chain_fall} r_pullup={r_pullup} r_pulldown={r_pulldown}
