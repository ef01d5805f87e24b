* detector ripple and settling after amplitude steps across the first trip

.param cm=1.0 vr=0.158 alow=0.200 ahigh=0.250 pdlevel=0

* SUPPLY, REFERENCE AND LOGIC
vdd vdd 0 {vdd}
vdddet vdddet 0 {vdd}
vddcmp vddcmp 0 {vdd}
vlogic vlogic 0 {vdd}
bptat ptat 0 v=(temper+273.15)/300.15
bref vdd iref i=10u*v(ptat)
rref vdd iref 100meg
vpdin pdin 0 {pdlevel*vdd}
xpdbuf pdin 0 0 vlogic vlogic pd sky130_fd_sc_hd__buf_2
vclkin clkin 0 pulse(0 {vdd} 70n 0.2n 0.2n 10n 100n)
xclkbuf clkin 0 0 vlogic vlogic clk sky130_fd_sc_hd__buf_2

* REFERENCE PINS
vrefp refp_src 0 {cm+vr}
vrefn refn_src 0 {cm-vr}
rrefp refp_src refp 1k
rrefn refn_src refn 1k

* OUTPUT SENSE, STEP UP AT 40 NS AND DOWN AT 140 NS, EACH STROBED 30 NS LATER
vamp amp 0 pwl(0 {alow} 40n {alow} 40.4n {ahigh} 140n {ahigh} 140.4n {alow} 240n {alow})
bsp sp 0 v=v(amp)*sin(2*pi*2.44e9*time)
bsn sn 0 v=-v(amp)*sin(2*pi*2.44e9*time)
rsp sp rfp 50
rsn sn rfn 50

* BLOCKS
xbias vdd 0 iref pd idacb idacg ioff iq isense idet ireg pa_bias
xdet vdddet 0 rfp rfn refp refn outp outn idet pd pa_det
xcmp vddcmp 0 outp outn clk pd q qb pa_cmp
xldacb idacb idacb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xldacg idacg idacg 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloff ioff ioff 0 0 sky130_fd_pr__nfet_01v8 w=12 l=1 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
xlq iq iq 0 0 sky130_fd_pr__nfet_01v8 w=40 l=1 nf=10 ad=6.96 as=6.96 pd=51.48 ps=51.48
xlsense isense isense 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlreg ireg ireg 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
save v(outp) v(outn) v(q) i(vdddet) i(vddcmp)
tran 10p 240n 0 10p
let vd = v(outp)-v(outn)
* Final levels are taken 50 ns after each strobe, once its kickback has gone.
meas tran high_final avg vd from=120n to=140n
meas tran low_final avg vd from=220n to=240n
meas tran high_max max vd from=95n to=140n
meas tran high_min min vd from=95n to=140n
meas tran low_max max vd from=195n to=240n
meas tran low_min min vd from=195n to=240n
meas tran high_at_strobe find vd at=70n
meas tran low_at_strobe find vd at=170n
meas tran kick_max max vd from=70n to=82n
let rise_err = abs(vd-high_final)
let fall_err = abs(vd-low_final)
meas tran rise_last when rise_err=2m cross=last from=40n to=69.9n
meas tran fall_last when fall_err=2m cross=last from=140n to=169.9n
meas tran q_high find v(q) at=78n
meas tran q_low find v(q) at=178n
let ripple_mv = 1000*max(high_max-high_min, low_max-low_min)
let rise_settle_ns = 1e9*(rise_last-40n)
let fall_settle_ns = 1e9*(fall_last-140n)
let rise_residual_mv = 1000*(high_at_strobe-high_final)
let fall_residual_mv = 1000*(low_at_strobe-low_final)
let step_mv = 1000*(high_final-low_final)
let kick_mv = 1000*(kick_max-high_final)
let decisions_ok = (q_high gt 0.8)*(q_low lt 0.8)
echo "settled_pp_mv = $&ripple_mv"
echo "step_mv = $&step_mv"
echo "rise_settle_ns = $&rise_settle_ns"
echo "fall_settle_ns = $&fall_settle_ns"
echo "rise_residual_mv = $&rise_residual_mv"
echo "fall_residual_mv = $&fall_residual_mv"
echo "kickback_mv = $&kick_mv"
echo "decisions_ok = $&decisions_ok"
meas tran idd_det avg i(vdddet) from=40n to=240n
meas tran idd_cmp avg i(vddcmp) from=40n to=240n
let det_ua = -1e6*idd_det
let cmp_ua = -1e6*idd_cmp
echo "det_supply_ua = $&det_ua"
echo "cmp_supply_ua = $&cmp_ua"

* power-down with the carrier still present
alterparam pdlevel=1
reset
save i(vdddet) i(vddcmp) i(vdd) i(vrefp)
tran 10p 160n 0 10p
meas tran pd_det avg i(vdddet) from=100n to=160n
meas tran pd_cmp avg i(vddcmp) from=100n to=160n
meas tran pd_bias avg i(vdd) from=100n to=160n
meas tran pd_ref avg i(vrefp) from=100n to=160n
let det_pd_na = -1e9*pd_det
let cmp_pd_na = -1e9*pd_cmp
let bias_pd_ua = -1e6*pd_bias
let ref_pd_ua = -1e6*pd_ref
echo "det_pd_na = $&det_pd_na"
echo "cmp_pd_na = $&cmp_pd_na"
echo "bias_pd_ua = $&bias_pd_ua"
echo "ref_pin_pd_ua = $&ref_pd_ua"
.endc
.end
