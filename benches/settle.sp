* Bias loop settling on VFB after input steps between -20 dBm and 3 dB below P1dB
.param carrier=2.44e9 iref_27c=10u ref_cm=1.0 ref_diff=0.316
.param base_code=31 gain_code=16 low_dbm=-20 high_dbm=-3.9
.param t_up=20n t_down=60n
.include benches/include/ip.spice
.include benches/include/fixed_ref.spice
.include benches/include/rf.spice
.include benches/include/held_codes.spice
vrfamp rf_amp 0 pwl(0 {0.4472136*10**(low_dbm/20)} {t_up} {0.4472136*10**(low_dbm/20)}
+ {t_up+100p} {0.4472136*10**(high_dbm/20)} {t_down} {0.4472136*10**(high_dbm/20)}
+ {t_down+100p} {0.4472136*10**(low_dbm/20)})
vloop loop_in 0 {vdd}
vpd pd_in 0 0
vclk clk_in 0 0

.control
set wr_singlescale
set wr_vecnames
save v(xdut.vfb)
tran 5p 100n 0 10p
wrdata settle.dat v(xdut.vfb)
.endc
.end
