* detector transfer around both trips, with bias and comparator attached

.param cm=1.0 vr=0.158
.param a0=0.200 a1=0.215 a2=0.230 a3=0.245 a4=0.260

* SUPPLY, REFERENCE AND LOGIC
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
bptat ptat 0 v=(temper+273.15)/300.15
bref vdd iref i=10u*v(ptat)
rref vdd iref 100meg
vpdin pdin 0 0
xpdbuf pdin 0 0 vlogic vlogic pd sky130_fd_sc_hd__buf_2
vclkin clkin 0 pulse(0 {vdd} 5n 0.2n 0.2n 10n 50n)
xclkbuf clkin 0 0 vlogic vlogic clk sky130_fd_sc_hd__buf_2

* REFERENCE PINS
vrefp refp_src 0 {cm+vr}
vrefn refn_src 0 {cm-vr}
rrefp refp_src refp 1k
rrefn refn_src refn 1k

* OUTPUT SENSE, 100 OHM DIFFERENTIAL, AMPLITUDE STAIRCASE OF 40 NS STEPS
vamp amp 0 pwl(0 {a0} 40n {a0} 41n {a1} 80n {a1} 81n {a2} 120n {a2} 121n {a3} 160n {a3} 161n {a4} 200n {a4})
bsp sp 0 v=v(amp)*sin(2*pi*2.44e9*time)
bsn sn 0 v=-v(amp)*sin(2*pi*2.44e9*time)
rsp sp rfp 50
rsn sn rfn 50

* BLOCKS
xbias vdd 0 iref pd idacb idacg ioff iq isense idet ireg pa_bias
xdet vdd 0 rfp rfn refp refn outp outn idet pd pa_det
xcmp vdd 0 outp outn clk pd q qb pa_cmp
xldacb idacb idacb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xldacg idacg idacg 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloff ioff ioff 0 0 sky130_fd_pr__nfet_01v8 w=12 l=1 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
xlq iq iq 0 0 sky130_fd_pr__nfet_01v8 w=40 l=1 nf=10 ad=6.96 as=6.96 pd=51.48 ps=51.48
xlsense isense isense 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlreg ireg ireg 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
save v(outp) v(outn) v(rfp) v(rfn) v(refp) v(refn) v(xdet.gate_p) v(xdet.source) v(q)
let firstamp = vector(5)
let firstvd = vector(5)
foreach pass 1 2
if $pass = 2
alterparam vr=0.358
alterparam a0=0.50
alterparam a1=0.53
alterparam a2=0.562
alterparam a3=0.595
alterparam a4=0.63
reset
end
tran 20p 200n 0 20p
let vd = v(outp)-v(outn)
let pin = (v(rfp)-v(rfn))/2
let amps = vector(5)
let vds = vector(5)
let k = 0
foreach t0 25n 65n 105n 145n 185n
meas tran vdk avg vd from=$t0 to=$t0+15n
meas tran pmax max pin from=$t0 to=$t0+15n
meas tran pmin min pin from=$t0 to=$t0+15n
let amps[k] = (pmax-pmin)/2
let vds[k] = vdk
let k = k + 1
end
let rd = v(refp)-v(refn)
meas tran refdiff avg rd from=25n to=40n
meas tran vcm avg v(outp) from=105n to=120n
meas tran vsrc avg v(xdet.source) from=105n to=120n
let ideal = refdiff/sqrt(2)
let k = 0
let trip = 0
let slope = 0
while k < 4
if vds[k] le 0
if vds[k+1] gt 0
let trip = amps[k] + (amps[k+1]-amps[k])*(0-vds[k])/(vds[k+1]-vds[k])
let slope = 1000*(vds[k+1]-vds[k])/(20*log10(amps[k+1]/amps[k]))
end
end
let k = k + 1
end
let trip_err_db = 20*log10(trip/ideal)
if $pass = 1
echo "trip1_amp_v = $&trip"
echo "trip1_ideal_v = $&ideal"
echo "trip1_err_db = $&trip_err_db"
echo "slope1_mv_db = $&slope"
echo "out_cm_v = $&vcm"
echo "tail_source_v = $&vsrc"
else
echo "trip2_amp_v = $&trip"
echo "trip2_ideal_v = $&ideal"
echo "trip2_err_db = $&trip_err_db"
echo "slope2_mv_db = $&slope"
end
end
.endc
.end
