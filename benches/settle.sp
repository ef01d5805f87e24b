* Bias loop settling on VFB after input steps from -20 dBm to 3 dB below P1dB and to the 7 dBm level, and back
.param carrier=2.44e9 iref_27c=10u ref_cm=1.0 ref_diff=0.316
.param base_code=31 gain_code=16 low_dbm=-20 backoff_dbm=-6 compress_dbm=-9
.param hold=100n t1=20n
.include benches/include/ip.spice
.include benches/include/fixed_ref.spice
.include benches/include/rf.spice
.include benches/include/held_codes.spice

* INPUT STEPS
* Each level is held 100 ns after its rising and its falling edge, so the final level of each edge
* is read well past the loop's tail.
.param a_low={0.4472136*10**(low_dbm/20)} a_backoff={0.4472136*10**(backoff_dbm/20)}
.param a_compress={0.4472136*10**(compress_dbm/20)}
vrfamp rf_amp 0 pwl(0 {a_low} {t1} {a_low} {t1+100p} {a_backoff} {t1+hold} {a_backoff}
+ {t1+hold+100p} {a_low} {t1+2*hold} {a_low} {t1+2*hold+100p} {a_compress} {t1+3*hold} {a_compress}
+ {t1+3*hold+100p} {a_low})
vloop loop_in 0 {vdd}
vpd pd_in 0 0
vclk clk_in 0 0

.control
set wr_singlescale
set wr_vecnames
save v(xdut.vfb)
tran 5p 420n 0 10p
wrdata settle.dat v(xdut.vfb)
.endc
.end
