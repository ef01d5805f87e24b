* Output-pair quiescent current a side against the PTAT IQ input, no RF, loop on at gain code 16
.param iq_27c=140u isense_27c=10u igain_27c=32u

* SUPPLY AND LOADS
vsupply vdd 0 {vdd}
vdp vdd dp 0
vdn vdd dn 0
lgp gp vfb 4.25n
lgn gn vfb 4.25n

* BIAS CURRENTS AS THE BIAS BLOCK AND THE GAIN DAC DELIVER THEM, PTAT
biq vdd iq i = {iq_27c}*(temper+273.15)/300.15
bisense vdd isense i = {isense_27c}*(temper+273.15)/300.15
bigain vdd igain i = {igain_27c}*(temper+273.15)/300.15
vloop loop_en 0 {vdd}
vpd pd 0 0

xdut vdd 0 gp gn vfb dp dn iq isense igain loop_en pd pa_core

.control
set num_threads=1
op
let idq_p_ma = 1e3*i(vdp)
let idq_n_ma = 1e3*i(vdn)
let idq_ma = (idq_p_ma + idq_n_ma)/2
let iq_ratio = 1e-3*idq_ma/@biq[i]
print idq_ma idq_p_ma idq_n_ma iq_ratio v(vfb)
.endc
.end
