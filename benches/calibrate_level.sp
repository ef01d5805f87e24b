* Uncalibrated input P1dB at the reset codes (base 16, gain 16), loop on, for the second calibration level
.param carrier=2.44e9 iref_27c=10u ref_cm=1.0 ref_diff=0.316
.param base_code=16 gain_code=16
.param small_dbm=-20 low_dbm=-6 first=10n step=20n steps=14
.include benches/include/ip.spice
.include benches/include/fixed_ref.spice
.include benches/include/rf.spice
.include benches/include/held_codes.spice

* INPUT STEPS
* The first step at -20 dBm gives the small-signal gain; the rest climb 1 dB a step from low_dbm.
brfamp rf_amp 0 v = 0.4472136*pow(10, (time < {first + step} ? {small_dbm} :
+ {low_dbm} + min(floor((time - {first})/{step}), {steps} - 1) - 1)/20)
vloop loop_in 0 {vdd}
vpd pd_in 0 0
vclk clk_in 0 0

.control
set wr_singlescale
set wr_vecnames
save v(rfout_p) v(rfout_n)
tran 10p 290n 0 20p
wrdata calibrate_level.dat v(rfout_p) v(rfout_n)
.endc
.end
