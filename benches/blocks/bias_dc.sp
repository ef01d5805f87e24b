* pa_bias output currents and compliance

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vdd2 vdd2 0 {vdd}
vref vref 0 {vdd}
vtop top 0 {vdd-0.4}
bptat ptat 0 v=(temper+273.15)/300.15
bref vref iref i=10u*v(ptat)
rref vref iref 100meg
xbias vdd 0 iref 0 idacb idacg ioff iq isense idet ireg pa_bias

* RECEIVERS
vmdacb idacb dacb 0
vmdacg idacg dacg 0
vmoff ioff off 0
vmq iq q 0
vmsense isense sense 0
vmdet idet det 0
vmreg ireg reg 0
xrdacb dacb dacb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrdacg dacg dacg 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xroff off off 0 0 sky130_fd_pr__nfet_01v8 w=12 l=1 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
xrq q q 0 0 sky130_fd_pr__nfet_01v8 w=40 l=1 nf=10 ad=6.96 as=6.96 pd=51.48 ps=51.48
xrsense sense sense 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrdet det det 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrreg reg reg 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* COMPLIANCE COPY
* A second copy drives every output into one swept source.
bref2 vref iref2 i=10u*v(ptat)
rref2 vref iref2 100meg
xsweep vdd2 0 iref2 0 sdacb sdacg soff sq ssense sdet sreg pa_bias
vsdacb sdacb out 0
vsdacg sdacg out 0
vsoff soff out 0
vsq sq out 0
vssense ssense out 0
vsdet sdet out 0
vsreg sreg out 0
vout out 0 0.7

.control
op
echo "iref_node_v = $&v(iref)"
let scale = 2e-6*v(ptat)
let units = vector(7)
let units[0] = 4
let units[1] = 5
let units[2] = 12
let units[3] = 70
let units[4] = 5
let units[5] = 5
let units[6] = 5
let amps = vector(7)
let amps[0] = i(vmdacb)
let amps[1] = i(vmdacg)
let amps[2] = i(vmoff)
let amps[3] = i(vmq)
let amps[4] = i(vmsense)
let amps[5] = i(vmdet)
let amps[6] = i(vmreg)
let errs = 100*(amps/(units*scale)-1)
let iq_ua = 1e6*amps[3]
echo "iq_ua = $&iq_ua"
let idacb_err_pct = errs[0]
echo "idacb_err_pct = $&idacb_err_pct"
let idacg_err_pct = errs[1]
echo "idacg_err_pct = $&idacg_err_pct"
let ioff_err_pct = errs[2]
echo "ioff_err_pct = $&ioff_err_pct"
let iq_err_pct = errs[3]
echo "iq_err_pct = $&iq_err_pct"
let isense_err_pct = errs[4]
echo "isense_err_pct = $&isense_err_pct"
let idet_err_pct = errs[5]
echo "idet_err_pct = $&idet_err_pct"
let ireg_err_pct = errs[6]
echo "ireg_err_pct = $&ireg_err_pct"
let outsum = amps[0]+amps[1]+amps[2]+amps[3]+amps[4]+amps[5]+amps[6]
let own = -i(vdd) - outsum
let own_ua = 1e6*own
echo "bias_own_ua = $&own_ua"
echo "vq_node = $&v(q)"
let vtopv = v(top)
dc vout 0.3 $&vtopv 0.01
let worst = vector(7)
let k = 0
foreach src vsdacb vsdacg vsoff vsq vssense vsdet vsreg
let iv = i($src)
let imid = iv[40]
let dev = 100*abs(iv/imid-1)
let worst[k] = vecmax(dev)
let k = k + 1
end
let compliance_dacb_pct = worst[0]
echo "compliance_dacb_pct = $&compliance_dacb_pct"
let compliance_off_pct = worst[2]
echo "compliance_off_pct = $&compliance_off_pct"
let compliance_q_pct = worst[3]
echo "compliance_q_pct = $&compliance_q_pct"
let compliance_det_pct = worst[5]
echo "compliance_det_pct = $&compliance_det_pct"
let wall = vecmax(worst)
echo "compliance_worst_pct = $&wall"
.endc
.end
