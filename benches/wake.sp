* Output-stage current after power-down is released, codes held, no RF
.param carrier=2.44e9 iref_27c=10u ref_cm=1.0 ref_diff=0.316
.param base_code=31 gain_code=16 t_release=50n
.include benches/include/ip.spice
.include benches/include/fixed_ref.spice
.include benches/include/rf.spice
.include benches/include/held_codes.spice
vrfamp rf_amp 0 0
vloop loop_in 0 {vdd}
vpd pd_in 0 pwl(0 {vdd} {t_release} {vdd} {t_release+200p} 0)
vclk clk_in 0 0

.control
set wr_singlescale
set wr_vecnames
save i(vpa)
tran 100p 450n 0 500p
wrdata wake.dat i(vpa)
.endc
.end
