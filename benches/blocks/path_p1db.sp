path_p1db: output power against a stepped input, loop on or off

.param code=31 gcode=16 ioff=24u iunit=1.6u loop=1 pstart=-20 pstep=1 nstep=20
.param f0=2.44g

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
* The EMF steps by pstep dB every 20 ns from pstart.
bsp sp 0 v={sqrt(2*1e-3*100)*10**((pstart+pstep*floor(time/20n))/20)*sin(2*pi*f0*time)}
bsn sn 0 v={-sqrt(2*1e-3*100)*10**((pstart+pstep*floor(time/20n))/20)*sin(2*pi*f0*time)}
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
.csparam pstart={pstart}
.csparam pstep={pstep}
.csparam nstep={nstep}
.control
set num_threads=1
save v(rfout_p) v(rfout_n) v(vfb) i(vdd) v(dp) v(dn) v(gp) v(gn)
let tstop = nstep*20n
tran 5.12295p $&tstop 0 5.12295p
linearize v(rfout_p) v(rfout_n) v(vfb) i(vdd) v(dp) v(dn)

* DFT over the last ten carrier periods of each step
let w = 2*pi*2.44e9
let k = 0
let g0 = 0
let p1db = 0
let found = 0
while k < nstep
  let i1 = floor((k+1)*20n/(time[1]-time[0])) - 1
  let i0 = i1 - 799
  let ti = time[i0,i1]
  let vo = v(rfout_p)[i0,i1] - v(rfout_n)[i0,i1]
  let aout = 2*sqrt(mean(vo*cos(w*ti))^2 + mean(vo*sin(w*ti))^2)
  let pin = pstart + pstep*k
  let pout = 10*log10(aout^2/200/1e-3)
  let g = pout - pin
  let vdp = v(dp)[i0,i1]
  let dmax = maximum(vdp) - minimum(vdp)
  let ivdd = -1000*mean(i(vdd)[i0,i1])
  let vfbm = mean(v(vfb)[i0,i1])
  if k = 0
    let g0 = g
  end
  echo "step pin $&pin pout $&pout gain $&g idd_ma $&ivdd vfb $&vfbm drain_pp $&dmax"
  if found = 0
    if g < g0 - 1
      let p1db = pout + (g0 - 1 - g)
      let found = 1
    end
  end
  let k = k + 1
end
echo "p1db_dbm = $&p1db"
.endc
.end
