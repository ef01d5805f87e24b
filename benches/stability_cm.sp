* Edwards-Sinsky mu of the even-mode two-port, 0.1 to 40 GHz
.param iref_27c=10u ref_cm=1.0 ref_diff=0.316
.param base_code=31 gain_code=16 drive1=1 drive2=0
.include benches/include/ip.spice
.include benches/include/fixed_ref.spice
.include benches/include/held_codes.spice
vp1p rfin_p 0 dc 0 ac {drive1}
vp1n rfin_n 0 dc 0 ac {drive1}
vp2p rfout_p 0 dc 0 ac {drive2}
vp2n rfout_n 0 dc 0 ac {drive2}
vloop loop_in 0 {vdd}
vpd pd_in 0 0
vclk clk_in 0 0

.control
set wr_singlescale
set wr_vecnames
ac dec 40 0.1g 40g
let re1p = real(i(vp1p))
let im1p = imag(i(vp1p))
let re1n = real(i(vp1n))
let im1n = imag(i(vp1n))
let re2p = real(i(vp2p))
let im2p = imag(i(vp2p))
let re2n = real(i(vp2n))
let im2n = imag(i(vp2n))
wrdata stab1_cm.dat re1p im1p re1n im1n re2p im2p re2n im2n
alter vp1p acmag = 0
alter vp1n acmag = 0
alter vp2p acmag = 1
alter vp2n acmag = 1
ac dec 40 0.1g 40g
let re1p = real(i(vp1p))
let im1p = imag(i(vp1p))
let re1n = real(i(vp1n))
let im1n = imag(i(vp1n))
let re2p = real(i(vp2p))
let im2p = imag(i(vp2p))
let re2n = real(i(vp2n))
let im2n = imag(i(vp2n))
wrdata stab2_cm.dat re1p im1p re1n im1n re2p im2p re2n im2n
.endc
.end
