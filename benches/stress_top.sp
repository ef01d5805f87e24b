* Terminal voltages of every device at +3 dBm input, the top of the P1dB sweep
.param carrier=2.44e9 iref_27c=10u ref_cm=1.0 ref_diff=0.316
.param base_code=31 gain_code=16 pin_dbm=3
.include benches/include/ip.spice
.include benches/include/fixed_ref.spice
.include benches/include/rf.spice
.include benches/include/held_codes.spice
vrfamp rf_amp 0 {sqrt(2*100*1e-3*10**(pin_dbm/10))}
vloop loop_in 0 {vdd}
vpd pd_in 0 0
vclk clk_in 0 0

.control
save all
tran 5p 30n 0 10p
set filetype=ascii
write stress.raw
.endc
.end
