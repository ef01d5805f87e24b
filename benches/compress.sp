* Gain compression at the input that gives 7 dBm at the corner's small-signal gain
.param carrier=2.44e9 iref_27c=10u ref_cm=1.0 ref_diff=0.316
.param base_code=31 gain_code=16 pin_dbm=-20
.include benches/include/ip.spice
.include benches/include/fixed_ref.spice
.include benches/include/rf.spice
.include benches/include/held_codes.spice
vrfamp rf_amp 0 {sqrt(2*100*1e-3*10**(pin_dbm/10))}
vloop loop_in 0 {vdd}
vpd pd_in 0 0
vclk clk_in 0 0

.control
set wr_singlescale
set wr_vecnames
save v(rfout_p) v(rfout_n)

* small-signal run
tran 5p 30n 0 10p
wrdata compress_ss.dat v(rfout_p) v(rfout_n)
let out = v(rfout_p) - v(rfout_n)
let in_phase = out*cos(2*pi*2.44e9*time)
let quadrature = out*sin(2*pi*2.44e9*time)
meas tran sum_in_phase integ in_phase from=21.803n to=29.999n
meas tran sum_quadrature integ quadrature from=21.803n to=29.999n
let peak = 2*sqrt(sum_in_phase^2 + sum_quadrature^2)/(29.999n - 21.803n)
let gain_ss = 10*log10(peak^2/200/1e-3) + 20
let level = 7 - gain_ss
echo "compress_input_dbm = $&level"

* large-signal run at that input
* The second run must start from a fresh operating point, so reset comes before alter.
let amp = sqrt(2*100*1e-3*10^(level/10))
reset
alter vrfamp dc = $&amp
tran 5p 30n 0 10p
wrdata compress_big.dat v(rfout_p) v(rfout_n)
.endc
.end
