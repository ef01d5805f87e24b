pa_idac5 output current by code, compliance at code 31 and wake from power-down

* Gear integration avoids the trapezoidal ringing that shows in the ammeter currents after each code edge.
.option method=gear

* SUPPLIES
vdd vdd 0 {vdd}
vdd_dut vdd_dut 0 {vdd}

* BIAS SOURCES
* A PTAT sink into a kit pfet mirror stands in for each of the bias block's outputs. Every DAC has
* its own, so the power-down of one does not disturb another's reference. The sources keep running
* through power-down, which is harder on the held gates than a bias block that powers down too.
.subckt bias_output iin vdd
bref pref 0 i=10u*(temper+273.15)/300.15
rref pref 0 100meg
xdiode pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xout iin pref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends bias_output
xbias_code iin_code_src vdd bias_output
vm_iin iin_code_src iin_code 0
xbias_full iin_full vdd bias_output
xbias_one iin_one vdd bias_output
xbias_comp iin_comp vdd bias_output

* CODE COUNTER
* Each code holds 100 ns; bit k toggles every 2^k codes.
vb0 b0_src 0 pulse(0 {vdd} 100n 100p 100p {100n-100p} 200n)
vb1 b1_src 0 pulse(0 {vdd} 200n 100p 100p {200n-100p} 400n)
vb2 b2_src 0 pulse(0 {vdd} 400n 100p 100p {400n-100p} 800n)
vb3 b3_src 0 pulse(0 {vdd} 800n 100p 100p {800n-100p} 1600n)
vb4 b4_src 0 pulse(0 {vdd} 1600n 100p 100p {1600n-100p} 3200n)
vpd pd_src 0 pwl(0 0 1000n 0 1000.1n {vdd} 2000n {vdd} 2000.1n 0)

* KIT BUFFERS
xbuf0 b0_src 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2
xbuf1 b1_src 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
xbuf2 b2_src 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
xbuf3 b3_src 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2
xbuf4 b4_src 0 0 vdd vdd b4 sky130_fd_sc_hd__buf_2
xbuf_pd pd_src 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
xbuf_hi vdd 0 0 vdd vdd hi sky130_fd_sc_hd__buf_2
xbuf_lo 0 0 0 vdd vdd lo sky130_fd_sc_hd__buf_2

* DACS
* xcode steps through every code, xfull and xone wake at codes 31 and 1, xcomp feeds a swept source.
xcode vdd_dut 0 iin_code b0 b1 b2 b3 b4 out_code lo pa_idac5
xfull vdd 0 iin_full hi hi hi hi hi out_full pd pa_idac5
xone vdd 0 iin_one hi lo lo lo lo out_one pd pa_idac5
xcomp vdd 0 iin_comp hi hi hi hi hi out_comp lo pa_idac5

* RECEIVER DIODES
vm_code out_code load_code 0
xload_code load_code load_code 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
vm_full out_full load_full 0
xload_full load_full load_full 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
vm_one out_one load_one 0
xload_one load_one load_one 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
vcomp out_comp 0 0.7

.control
save i(vm_code) i(vm_full) i(vm_one) i(vdd_dut) i(vcomp) i(vm_iin)
tran 0.5n 3.2u 0 1n

* The last time point at or before a moment, so that no meas line prints a figure of its own
let points = vector(length(time))

* CODE CURRENTS
let codes = vector(32)
let k = 0
while k lt 32
  let t_sample = (k + 1) * 100n - 5n
  let at = vecmax(points * (time le t_sample))
  let codes[k] = i(vm_code)[at]
  let k = k + 1
end
let steps = codes[1,31] - codes[0,30]
let lsb = (codes[31] - codes[0]) / 31
let dnl = steps / lsb - 1
let dnl_max_lsb = vecmax(abs(dnl))
let min_step_ua = vecmin(steps) * 1e6
let i_code0_ua = codes[0] * 1e6
let i_code1_ua = codes[1] * 1e6
let i_code15_ua = codes[15] * 1e6
let i_code16_ua = codes[16] * 1e6
let i_code31_ua = codes[31] * 1e6
let lsb_error_pct = (lsb / 2u - 1) * 100
let at = vecmax(points * (time le 95n))
let lsb_ratio_error_pct = (lsb / (i(vm_iin)[at] / 5) - 1) * 100
echo "i_code0_ua = $&i_code0_ua"
echo "i_code1_ua = $&i_code1_ua"
echo "i_code15_ua = $&i_code15_ua"
echo "i_code16_ua = $&i_code16_ua"
echo "i_code31_ua = $&i_code31_ua"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "min_step_ua = $&min_step_ua"
echo "lsb_error_pct = $&lsb_error_pct"
echo "lsb_ratio_error_pct = $&lsb_ratio_error_pct"

* EARLY CODE CURRENTS
* The controller strobes the comparator 30 ns after a code moves, so each code is read again at 35 ns.
let early = vector(32)
let k = 0
while k lt 32
  let t_sample = k * 100n + 35n
  let at = vecmax(points * (time le t_sample))
  let early[k] = i(vm_code)[at]
  let k = k + 1
end
let early_error = (early - codes) / lsb
let settle_35ns_lsb = vecmax(abs(early_error))
let early_steps = early[1,31] - early[0,30]
let dnl_35ns_lsb = vecmax(abs(early_steps / lsb - 1))
echo "settle_35ns_lsb = $&settle_35ns_lsb"
echo "dnl_35ns_lsb = $&dnl_35ns_lsb"

* OWN SUPPLY CURRENT
let at = vecmax(points * (time le 95n))
let idd_code0_ua = -i(vdd_dut)[at] * 1e6
let at = vecmax(points * (time le 1695n))
let idd_code16_ua = -i(vdd_dut)[at] * 1e6
echo "idd_code0_ua = $&idd_code0_ua"
echo "idd_code16_ua = $&idd_code16_ua"

* WAKE
* PD is high from 1000 to 2000 ns. Wake time is the last moment after PD falls that the
* current sits outside 2% of its value at the end of the run.
let at = vecmax(points * (time le 3195n))
let full_end = i(vm_full)[at]
let one_end = i(vm_one)[at]
let at = vecmax(points * (time le 1995n))
let i_code31_pd_na = i(vm_full)[at] * 1e9
let full_out = (abs(i(vm_full) - full_end) gt 0.02 * full_end) * (time gt 2000n) * time
let one_out = (abs(i(vm_one) - one_end) gt 0.02 * one_end) * (time gt 2000n) * time
let wake_code31_ns = (vecmax(full_out) - 2000n) * 1e9
let wake_code1_ns = (vecmax(one_out) - 2000n) * 1e9
echo "wake_code31_ns = $&wake_code31_ns"
echo "wake_code1_ns = $&wake_code1_ns"
echo "i_code31_pd_na = $&i_code31_pd_na"

* COMPLIANCE
dc vcomp 0.4 1.0 0.02
let i_comp = i(vcomp)
let i_comp_mid = i_comp[15]
let compliance_pct = (vecmax(i_comp) - vecmin(i_comp)) / i_comp_mid * 100
echo "compliance_pct = $&compliance_pct"
.endc
.end
