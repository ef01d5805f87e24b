* Supply current at -20 dBm, base and gain codes mid-scale
.param carrier=2.44e9 iref_27c=10u ref_cm=1.0 ref_diff=0.316
.param base_code=16 gain_code=16 pin_dbm=-20
.include benches/include/ip.spice
.include benches/include/fixed_ref.spice
.include benches/include/rf.spice
.include benches/include/held_codes.spice
vrfamp rf_amp 0 {sqrt(2*100*1e-3*10**(pin_dbm/10))}
vloop loop_in 0 {vdd}
vpd pd_in 0 0
vclk clk_in 0 0

.control
save i(vsupply) i(vpa)
tran 5p 30n 0 10p
meas tran supply avg i(vsupply) from=20n to=30n
meas tran output_stage avg i(vpa) from=20n to=30n
let idd_ma = -supply*1e3
let output_stage_ma = output_stage*1e3
echo "idd_ma = $&idd_ma"
echo "output_stage_ma = $&output_stage_ma"
.endc
.end
