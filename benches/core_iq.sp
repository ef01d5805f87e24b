* Output-pair quiescent current a side, 140 uA into IQ, no RF, loop on at gain code 16
.param iq_in=140u isense_in=10u igain_in=32u

* SUPPLY AND LOADS
vsupply vdd 0 {vdd}
vdp vdd dp 0
vdn vdd dn 0
lgp gp vfb 4.25n
lgn gn vfb 4.25n

* BIAS CURRENTS AS THE BIAS BLOCK AND THE GAIN DAC DELIVER THEM
iiq vdd iq {iq_in}
iisense vdd isense {isense_in}
iigain vdd igain {igain_in}
vloop loop_en 0 {vdd}
vpd pd 0 0

xdut vdd 0 gp gn vfb dp dn iq isense igain loop_en pd pa_core

.control
set num_threads=1
op
let idq_p_ma = 1e3*i(vdp)
let idq_n_ma = 1e3*i(vdn)
let idq_ma = (idq_p_ma + idq_n_ma)/2
let ratio = 1e-3*idq_ma/@iiq[dc]
print idq_ma idq_p_ma idq_n_ma ratio v(vfb)
.endc
.end
