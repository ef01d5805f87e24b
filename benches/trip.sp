* Detector and comparator trip points at both calibration references, output power in dBm
.param carrier=2.44e9 ref_cm=1.0 ref1_diff=0.298 ref2_diff=0.900
.param trip1_dbm=0 trip2_dbm=10 bracket_db=0.8
.csparam half_vdd={vdd/2}
.param servo_step=0.5m

* Output power P into 100 ohm differential gives a = sqrt(0.05 10^(P/10)) volts a side.
.param a1lo={sqrt(0.05*10**((trip1_dbm-bracket_db)/10))} a1hi={sqrt(0.05*10**((trip1_dbm+bracket_db)/10))}
.param a2lo={sqrt(0.05*10**((trip2_dbm-bracket_db)/10))} a2hi={sqrt(0.05*10**((trip2_dbm+bracket_db)/10))}

* SUPPLY, REFERENCE CURRENT AND LOGIC
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
biref vdd iref i={10u*(temper+273.15)/300.15}
riref vdd iref 100meg
vpdin pd_in 0 0
xbpd pd_in 0 0 vlogic vlogic pd sky130_fd_sc_hd__buf_2
vstrobe_on strobe_on 0 0
vclkpulse clk_pulse 0 pulse(0 {vdd} 2n 0.1n 0.1n 4.9n 10n)
bclk clk_in 0 v=v(strobe_on)*v(clk_pulse)
xbclk clk_in 0 0 vlogic vlogic clk sky130_fd_sc_hd__buf_2

* REFERENCE PINS
* The reference difference is held symmetric about its common mode, so the RF gates' midpoint does
* not move when it steps. The servo term shifts both pins together and is zero until the last run.
vref_on ref_on 0 1
vrefdiff ref_step 0 pwl(0 {ref1_diff/2} 40n {ref1_diff/2} 40.2n {ref2_diff/2})
bref_half ref_half 0 v=v(ref_on)*v(ref_step)
brefp refp_src 0 v={ref_cm} + v(ref_half) + v(servo)
brefn refn_src 0 v={ref_cm} - v(ref_half) + v(servo)
rrefp refp_src refp 1k
rrefn refn_src refn 1k

* OUTPUT SENSE, 100 OHM DIFFERENTIAL, TWO LEVELS ABOUT EACH TRIP
* The detector's slow pole is about 4 ns, so the levels after the larger steps dwell longer. The trips
* land within 0.05 dB of those found with 150 ns dwells at tt, ss_cold, ss_hot and ff_cold.
vamp amp 0 pwl(0 {a1lo} 24n {a1lo} 24.2n {a1hi} 40n {a1hi} 40.2n {a2lo} 64n {a2lo} 64.2n {a2hi})
vcarrier carrier_on 0 1
bsp sp 0 v=v(carrier_on)*v(amp)*sin(2*pi*{carrier}*time)
bsn sn 0 v=-v(carrier_on)*v(amp)*sin(2*pi*{carrier}*time)
rsp sp rfp 50
rsn sn rfn 50

* PIN AMPLITUDE BY QUADRATURE PRODUCTS
bips ips 0 v=(v(rfp)-v(rfn))*sin(2*pi*{carrier}*time)
bipc ipc 0 v=(v(rfp)-v(rfn))*cos(2*pi*{carrier}*time)

* COMPARATOR OFFSET SERVO
* After each decision the reference pins step together by servo_step, up when the output is above
* the reference and down when below, so the detector output walks to the comparator's trip and
* dithers about it. Only the detector output at the strobes is used, so the servo gain need not be known.
vservo_on servo_on 0 0
bslope servo_rate 0 v=v(servo_on)*min(time/1n, 1)*{servo_step/10n}*tanh((v(q) - {vdd/2})/0.05)
gservo 0 servo servo_rate 0 1
cservo servo 0 1
rservo servo 0 1g

* BLOCKS
xbias vdd 0 iref pd idacb idacg ioff iq isense idet ireg pa_bias
xdet vdd 0 rfp rfn refp refn outp outn idet pd pa_det
xcmp vdd 0 outp outn clk pd q qb pa_cmp
cq q 0 5f
cqb qb 0 5f

* UNUSED BIAS OUTPUTS INTO THEIR RECEIVERS
xldacb idacb idacb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xldacg idacg idacg 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloff ioff ioff 0 0 sky130_fd_pr__nfet_01v8 w=12 l=1 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
xlq iq iq 0 0 sky130_fd_pr__nfet_01v8 w=40 l=1 nf=10 ad=6.96 as=6.96 pd=51.48 ps=51.48
xlsense isense isense 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlreg ireg ireg 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save v(outp) v(outn) v(ips) v(ipc) v(q) v(servo)

* DETECTOR TRANSFER, CARRIER ON, STROBE IDLE
tran 20p 80n 0 20p
let vd = v(outp)-v(outn)
let span = 10/2.44e9
let ends = vector(4)
let ends[0] = 24n
let ends[1] = 40n
let ends[2] = 64n
let ends[3] = 80n
let powers = vector(4)
let outs = vector(4)
let drifts = vector(4)
let k = 0
while k < 4
  let t1 = ends[k]
  let t0 = t1 - span
  let tp = t0 - span
  meas tran vdk avg vd from=$&t0 to=$&t1
  meas tran vdp avg vd from=$&tp to=$&t0
  meas tran sk avg v(ips) from=$&t0 to=$&t1
  meas tran ck avg v(ipc) from=$&t0 to=$&t1
  let powers[k] = 10*log10(20*(sk^2 + ck^2))
  let outs[k] = vdk
  let drifts[k] = 1000*abs(vdk - vdp)
  let k = k + 1
end
let drift_mv = vecmax(drifts)
setplot const
let powers = tran1.powers
let outs = tran1.outs
let drift_mv = tran1.drift_mv

* COMPARATOR OFFSET, CARRIER OFF, REFERENCE DIFFERENCE ZERO
alter vcarrier dc=0
alter vservo_on dc=1
alter vref_on dc=0
alter vstrobe_on dc=1
tran 100p 300n 0 100p
let vd = v(outp)-v(outn)
let total = 0
let count = 0
let highs = 0
let k = 14
while k < 30
  let tstrobe = 2.05n + k*10n
  let tsample = tstrobe + 7n
  meas tran vdk find vd at=$&tstrobe
  meas tran qk find v(q) at=$&tsample
  let total = total + vdk
  let highs = highs + (qk gt half_vdd)
  let count = count + 1
  let k = k + 1
end
let offset = total/count
let offset_mv = 1000*offset

* TRIPS, LINEAR IN POWER BETWEEN THE TWO LEVELS
let trips = vector(2)
let slopes = vector(2)
let found = vector(2)
let r = 0
while r < 2
  let j = 2*r
  let found[r] = (outs[j] - offset)*(outs[j+1] - offset) le 0
  let plo = 10^(powers[j]/10)
  let phi = 10^(powers[j+1]/10)
  let p = plo + (phi - plo)*(offset - outs[j])/(outs[j+1] - outs[j])
  let trips[r] = 10*log10(p)
  let slopes[r] = 1000*(outs[j+1] - outs[j])/(powers[j+1] - powers[j])
  let r = r + 1
end
let t1 = trips[0]
let t2 = trips[1]
let s1 = slopes[0]
let s2 = slopes[1]
let f1 = found[0]
let f2 = found[1]
if f1 = 1
  echo "trip1_dbm = $&t1"
end
if f2 = 1
  echo "trip2_dbm = $&t2"
end
echo "slope1_mv_db = $&s1"
echo "slope2_mv_db = $&s2"
* An offset outside the servo's reach leaves every decision on one side: no figure then.
let dithered = (highs gt 0) and (highs lt count)
if dithered = 1
  echo "cmp_offset_mv = $&offset_mv"
end
echo "servo_high_decisions = $&highs"
echo "settle_drift_mv = $&drift_mv"
let p0 = powers[0]
let p3 = powers[3]
echo "detail levels from $&p0 to $&p3 dBm"
.endc
.end
