* pa_bias power-down and wake

* SUPPLY, REFERENCE AND PD DRIVER
vdd vdd 0 {vdd}
vref vref 0 {vdd}
vlogic vlogic 0 {vdd}
bptat ptat 0 v=(temper+273.15)/300.15
bref vref iref i=10u*v(ptat)
rref vref iref 100meg
vpdin pdin 0 pwl(0 0 100n 0 100.2n {vdd} 300n {vdd} 300.2n 0)
xpdbuf pdin 0 0 vlogic vlogic pd sky130_fd_sc_hd__buf_2
xbias vdd 0 iref pd idacb idacg ioff iq isense idet ireg pa_bias

* RECEIVERS
vmdacb idacb dacb 0
vmq iq q 0
xrdacb dacb dacb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrdacg idacg idacg 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xroff ioff ioff 0 0 sky130_fd_pr__nfet_01v8 w=12 l=1 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
xrq q q 0 0 sky130_fd_pr__nfet_01v8 w=40 l=1 nf=10 ad=6.96 as=6.96 pd=51.48 ps=51.48
xrsense isense isense 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrdet idet idet 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrreg ireg ireg 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
save i(vmdacb) i(vmq) i(vdd) v(pd)
tran 0.1n 700n
meas tran iq_final avg i(vmq) from=650n to=700n
meas tran dacb_final avg i(vmdacb) from=650n to=700n
meas tran iq_down avg i(vmq) from=250n to=300n
meas tran vdd_down avg i(vdd) from=250n to=300n
meas tran pd_fall when v(pd)=0.9 fall=1
let iq_err = abs(i(vmq)/iq_final-1)
let dacb_err = abs(i(vmdacb)/dacb_final-1)
meas tran iq_last when iq_err=0.02 cross=last
meas tran dacb_last when dacb_err=0.02 cross=last
let iq_wake_ns = 1e9*(iq_last-pd_fall)
let dacb_wake_ns = 1e9*(dacb_last-pd_fall)
let iq_down_na = 1e9*iq_down
let idle_ua = -1e6*vdd_down
echo "iq_wake_ns = $&iq_wake_ns"
echo "dacb_wake_ns = $&dacb_wake_ns"
echo "iq_down_na = $&iq_down_na"
echo "pd_supply_ua = $&idle_ua"
meas tran iq_at50 find i(vmq) at=350.2n
meas tran iq_at100 find i(vmq) at=400.2n
let iq_err50_pct = 100*(iq_at50/iq_final-1)
let iq_err100_pct = 100*(iq_at100/iq_final-1)
echo "iq_err50_pct = $&iq_err50_pct"
echo "iq_err100_pct = $&iq_err100_pct"
.endc
.end
