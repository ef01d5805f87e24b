path_ac: small-signal response of the signal path

.param code=31 gcode=16 ioff=24u iunit=1.6u loop=1 pin=-20
.param f0=2.44g vemf={sqrt(2*1e-3*10**(pin/10)*100)}

* TRANSFORMERS, AS INSTANCED IN PA_TOP
.param int_lp=8.0n int_ls=17.5n int_cp=2.09 int_cs=2.09
.param out_lp=4.4n out_ls=6.2n out_cp=17 out_cs=14

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
vpd pd 0 0
vlp loop_en 0 {loop*vdd}

* BIAS CURRENTS
* Ideal sources stand in for the bias block here, PTAT like the reference they mirror.
bbase vdd ibase i={(ioff+code*iunit)*(temper+273.15)/300.15}
bgain vdd igain i={gcode*2u*(temper+273.15)/300.15}
biq vdd iq i={140u*(temper+273.15)/300.15}
bsen vdd isense i={10u*(temper+273.15)/300.15}
breg vdd ireg i={10u*(temper+273.15)/300.15}

* SOURCE
vsp sp 0 dc 0 ac 1
vsn sn 0 dc 0 ac 1 180
rsp sp rfin_p 50
rsn sn rfin_n 50

* PATH
xdrv vdd 0 rfin_p rfin_n drvp drvn vct ibase ireg pd pa_drv
xint drvp drvn vct gp gn vfb pa_xfmr lpri={int_lp} lsec={int_ls} cpw={int_cp} cpl={int_cp} csw={int_cs} csl={int_cs}
xcore vdd 0 gp gn vfb dp dn iq isense igain loop_en pd pa_core
xout dp dn vdd rfout_p rfout_n 0 pa_xfmr lpri={out_lp} lsec={out_ls} cpw={out_cp} cpl={out_cp} csw={out_cs} csl={out_cs}
rload rfout_p rfout_n 100

* DETECTOR AS THE OUTPUT'S OTHER LOAD
bdet vdd idet i={10u*(temper+273.15)/300.15}
vrefp refp 0 1.158
vrefn refn 0 0.842
xdet vdd 0 rfout_p rfout_n refp refn detp detn idet pd pa_det

* WIRE LOADS
cwdp drvp 0 25f
cwdn drvn 0 25f
cwgp gp 0 25f
cwgn gn 0 25f
cwop dp 0 30f
cwon dn 0 30f
cwrp rfout_p 0 40f
cwrn rfout_n 0 40f

.options method=gear
.control
set num_threads=1
set wr_vecnames
ac lin 201 1.5g 3.5g
* Each side's EMF is 1 V, so the available power is 5 mW and the gain is the differential output in dB.
let gain = db(v(rfout_p) - v(rfout_n))
let drv = db((v(drvp) - v(drvn))/(v(rfin_p) - v(rfin_n)))
let sec = db((v(gp) - v(gn))/(v(drvp) - v(drvn)))
let out = db((v(dp) - v(dn))/(v(gp) - v(gn)))
let xo = db((v(rfout_p) - v(rfout_n))/(v(dp) - v(dn)))
meas ac gain_db find gain at=2.44g
meas ac drv_db find drv at=2.44g
meas ac int_db find sec at=2.44g
meas ac out_db find out at=2.44g
meas ac xout_db find xo at=2.44g
meas ac peak_db max gain
meas ac drv_peak_db max drv
meas ac out_peak_db max out
wrdata ac.txt gain drv sec out xo
.endc
.end
