path_chain: driver, interstage, output stage and output transformer at one input level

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
.csparam pin={pin}
.control
set num_threads=1
save v(ireg) v(xcore.cp) v(xcore.ny) v(iq) v(rfout_p) v(rfout_n) v(rfin_p) v(rfin_n) v(vct) v(vfb) v(dp) v(dn) v(gp) v(gn) v(drvp) v(drvn) i(vdd) v(xcore.ss) v(xcore.sr)
op
print v(vct) v(vfb) v(ireg) v(xcore.ss) v(xcore.sr) v(xcore.cp) i(vdd)
let gm_out = @m.xcore.xm1p.msky130_fd_pr__nfet_01v8[gm]
let gm_drv = @m.xdrv.xm1.msky130_fd_pr__nfet_01v8[gm]
let gds_out = @m.xcore.xm1p.msky130_fd_pr__nfet_01v8[gds]
let id_out = @m.xcore.xm1p.msky130_fd_pr__nfet_01v8[id]
let id_drv = @m.xdrv.xm1.msky130_fd_pr__nfet_01v8[id]
echo "gm_out_ms = $&gm_out"
echo "gds_out_ms = $&gds_out"
echo "id_out = $&id_out"
echo "gm_drv = $&gm_drv"
echo "id_drv = $&id_drv"
tran 5.12295p 30n 0 5.12295p
linearize v(xcore.cp) v(rfout_p) v(rfout_n) v(rfin_p) v(rfin_n) i(vdd) v(vfb) v(vct) v(drvp) v(drvn) v(gp) v(gn) v(dp) v(dn) v(xcore.ss) v(xcore.sr) v(xcore.ny) v(iq)

* DFT over the last ten carrier periods, 80 points each
let n = length(time)
let i0 = n - 800
let ti = time[i0,n-1]
let vo = v(rfout_p)[i0,n-1] - v(rfout_n)[i0,n-1]
let vi = v(rfin_p)[i0,n-1] - v(rfin_n)[i0,n-1]
let w = 2*pi*2.44e9
let aout = 2*sqrt(mean(vo*cos(w*ti))^2 + mean(vo*sin(w*ti))^2)
let ain = 2*sqrt(mean(vi*cos(w*ti))^2 + mean(vi*sin(w*ti))^2)
let vx = v(drvp)[i0,n-1] - v(drvn)[i0,n-1]
let a_drv = 2*sqrt(mean(vx*cos(w*ti))^2 + mean(vx*sin(w*ti))^2)
let vx = v(gp)[i0,n-1] - v(gn)[i0,n-1]
let a_gate = 2*sqrt(mean(vx*cos(w*ti))^2 + mean(vx*sin(w*ti))^2)
let vx = v(dp)[i0,n-1] - v(dn)[i0,n-1]
let a_drain = 2*sqrt(mean(vx*cos(w*ti))^2 + mean(vx*sin(w*ti))^2)
let g_drv = 20*log10(a_drv/ain)
let g_int = 20*log10(a_gate/a_drv)
let g_out = 20*log10(a_drain/a_gate)
let g_xout = 20*log10(aout/a_drain)
let pavail = 1e-3*10^(pin/10)
let pout_dbm = 10*log10(aout^2/200/1e-3)
let gain_db = 10*log10(aout^2/200/pavail)
let idd_ma = -1000*mean(i(vdd)[i0,n-1])
let vfb_v = mean(v(vfb)[i0,n-1])
let vct_v = mean(v(vct)[i0,n-1])
let vin_pk = ain
echo "pout_dbm = $&pout_dbm"
echo "gain_db = $&gain_db"
echo "vin_pk = $&vin_pk"
echo "g_drv = $&g_drv"
echo "g_int = $&g_int"
echo "g_out = $&g_out"
echo "g_xout = $&g_xout"
echo "idd_ma = $&idd_ma"
echo "vfb_v = $&vfb_v"
echo "vct_v = $&vct_v"
let sense_mv = 1000*(mean(v(xcore.ss)[i0,n-1]) - mean(v(xcore.sr)[i0,n-1]))
let vny = mean(v(xcore.ny)[i0,n-1])
echo "sense_mv = $&sense_mv"
echo "ny_v = $&vny"

* Peaks a side over the same window
let vdp = v(dp)[i0,n-1]
let vcp = v(xcore.cp)[i0,n-1]
let vgp = v(gp)[i0,n-1]
let vdrp = v(drvp)[i0,n-1]
let drain_amp = (maximum(vdp) - minimum(vdp))/2
let drain_max = maximum(vdp)
let cascode_vds = maximum(vdp - vcp)
let gate_amp = (maximum(vgp) - minimum(vgp))/2
let primary_amp = (maximum(vdrp) - minimum(vdrp))/2
let primary_min = minimum(vdrp)
echo "drain_amp_v = $&drain_amp"
echo "drain_max_v = $&drain_max"
echo "cascode_vds_v = $&cascode_vds"
echo "gate_amp_v = $&gate_amp"
echo "primary_amp_v = $&primary_amp"
echo "primary_min_v = $&primary_min"
let cascode_vds_min = minimum(vdp - vcp)
let output_vds_min = minimum(vcp)
echo "cascode_vds_min_v = $&cascode_vds_min"
echo "output_vds_min_v = $&output_vds_min"
.endc
.end
