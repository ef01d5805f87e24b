* Input P1dB at base code 31 and gain code 16, loop on, for the levels of the settle bench
.param carrier=2.44e9 iref_27c=10u ref_cm=1.0 ref_diff=0.316
.param base_code=31 gain_code=16
.param small_dbm=-20 low_dbm=-9 first=10n step=20n steps=15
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
tran 10p 310n 0 20p
wrdata settle_level.dat v(rfout_p) v(rfout_n)
.endc
.end
