* Bias loop gain broken at VFB, no RF, base code 31, gain code 16
.param iref_27c=10u ref_cm=1.0 ref_diff=0.316
.param base_code=31 gain_code=16

* SUPPLIES AND REFERENCE
vsupply vdd 0 {vdd}
vlogic vlogic 0 {vdd}
biref vdd iref i = {iref_27c}*(temper+273.15)/300.15
riref vdd iref 20meg
.include benches/include/fixed_ref.spice
.include benches/include/held_codes.spice
vloop loop_in 0 {vdd}
vpd pd_in 0 0
vclk clk_in 0 0
rsrcp rfin_p 0 50
rsrcn rfin_n 0 50
rloadp rfout_p 0 50
rloadn rfout_n 0 50

* PA_TOP WITH VFB OPENED
* The interstage centre tap is the loop's input and the core's VFB pin its output. A zero-volt
* source between them carries the voltage injection, and a current source at the same node the
* current injection.
xbias vdd 0 iref pd idacb idacg ibase iq isense idet ireg pa_bias
xdacb vdd 0 idacb base0 base1 base2 base3 base4 ibase pd pa_idac5
xdacg vdd 0 idacg gain0 gain1 gain2 gain3 gain4 igain pd pa_idac5
xdrv vdd 0 rfin_p rfin_n drvp drvn vct ibase ireg pd pa_drv
xint drvp drvn vct gp gn vfb_in pa_xfmr lpri=8.0n lsec=17.5n cpw=2.09 cpl=2.09 csw=2.09 csl=2.09
xcore vdd 0 gp gn vfb_out dp dn iq isense igain loop_en pd pa_core
xout dp dn vdd rfout_p rfout_n 0 pa_xfmr lpri=4.4n lsec=6.2n cpw=17 cpl=17 csw=14 csl=14
xdet vdd 0 rfout_p rfout_n refp refn detp detn idet pd pa_det
vinj vfb_in vfb_out dc 0 ac 1
iinj 0 vfb_in dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
ac dec 20 1meg 40g
let tv = -v(vfb_out)/v(vfb_in)
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 1meg 40g
let ia = ac2.i(vinj)
let ti = ia/(1 - ia)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let t_db = db(t)
let t_peak_db = vecmax(t_db)
echo "loop_gain_peak_db = $&t_peak_db"
wrdata loop_break.dat t_db ph(t)
.endc
.end
