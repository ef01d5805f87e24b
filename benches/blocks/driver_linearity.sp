driver_linearity: driver gain at -20 dBm and at the second calibration level, at one base code

.param code=31 gcode=16 ioff=24u iunit=1.6u loop=1 pin=-20 level2=-2.4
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
vsp sp 0 sin(0 {vemf} {f0})
vsn sn 0 sin(0 {-vemf} {f0})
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
.csparam level2={level2}
.control
set num_threads=1
let w = 2*pi*2.44e9
let gains = vector(2)
let k = 0
while k < 2
  if k = 1
    alterparam pin = $&level2
    reset
  end
  tran 5.12295p 30n 0 5.12295p
  linearize v(rfin_p) v(rfin_n) v(drvp) v(drvn)

* DFT over the last ten carrier periods, 80 points each
  let n = length(time)
  let i0 = n - 800
  let ti = time[i0,n-1]
  let vi = v(rfin_p)[i0,n-1] - v(rfin_n)[i0,n-1]
  let vx = v(drvp)[i0,n-1] - v(drvn)[i0,n-1]
  let ain = 2*sqrt(mean(vi*cos(w*ti))^2 + mean(vi*sin(w*ti))^2)
  let a_drv = 2*sqrt(mean(vx*cos(w*ti))^2 + mean(vx*sin(w*ti))^2)
  let gains[k] = 20*log10(a_drv/ain)
  let k = k + 1
end
let g_small = gains[0]
let g_level2 = gains[1]
let change = gains[1] - gains[0]
echo "driver_gain_small_db = $&g_small"
echo "driver_gain_level2_db = $&g_level2"
echo "driver_change_db = $&change"
.endc
.end
