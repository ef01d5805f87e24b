* comparator ramp, offset, decisions and power-down

.param cm=1.1 span=10m

* SUPPLIES AND LOGIC
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
vclkin clkin 0 pulse(0 {vdd} 2n 0.1n 0.1n 4.9n 10n)
xclkbuf clkin 0 0 vlogic vlogic clk sky130_fd_sc_hd__buf_2
vpdin pdin 0 pwl(0 0 1.8u 0 1.8002u {vdd} 2u {vdd} 2.0002u 0)
xpdbuf pdin 0 0 vlogic vlogic pd sky130_fd_sc_hd__buf_2

* DIFFERENTIAL INPUT, RAMP UP THEN DOWN, THEN A SIGN FLIP DURING POWER-DOWN
* The pins see the detector's own source impedance (8.2k and 0.3 pF).
vdiff diff 0 pwl(0 {-span} 0.8u {span} 1.6u {-span} 1.601u 10m 1.81u 10m 1.811u -10m 2.2u -10m)
bp srcp 0 v={cm}+v(diff)/2
bn srcn 0 v={cm}-v(diff)/2
rp srcp inp 8.2k
rn srcn inn 8.2k
cp inp 0 0.3p
cn inn 0 0.3p

xcmp vdd 0 inp inn clk pd q qb pa_cmp
cq q 0 5f
cqb qb 0 5f

.control
save v(diff) v(q) v(clk) i(vdd)
foreach pass 1 2
if $pass = 2
alterparam cm=0.75
reset
end
tran 20p 2.2u 0 50p
let vins = vector(160)
let bits = vector(160)
let k = 0
while k < 160
let tstrobe = 2.05n + k*10n
let tsample = tstrobe + 7n
meas tran vin find v(diff) at=$&tstrobe
meas tran qk find v(q) at=$&tsample
let vins[k] = vin
let bits[k] = qk gt 0.8
let k = k + 1
end

* trip points of the rising and falling ramps, then decisions against them
let up = 0
let down = 0
let k = 0
while k < 160
if k < 80
if bits[k]
if up = 0
let up = vins[k]
end
end
else
if bits[k] = 0
if down = 0
let down = vins[k]
end
end
end
let k = k + 1
end
let offset = (up+down)/2
let found = (up ne 0)*(down ne 0)
let errors = 0
let k = 0
while k < 160
if abs(vins[k]-offset) gt 0.5m
if bits[k] ne (vins[k] gt offset)
let errors = errors + 1
end
end
let k = k + 1
end
meas tran q_before_pd find v(q) at=1.79u
meas tran q_in_pd find v(q) at=1.99u
meas tran q_after_pd find v(q) at=2.19u
meas tran idd_run avg i(vdd) from=0.1u to=1.5u
meas tran idd_pd avg i(vdd) from=1.85u to=1.99u
let offset_mv = 1000*offset
let hysteresis_mv = 1000*(up-down)
let pd_hold_ok = (q_before_pd gt 0.8)*(q_in_pd gt 0.8)*(q_after_pd lt 0.8)
let run_ua = -1e6*idd_run
let pd_na = -1e9*idd_pd
if $pass = 1
echo "trips_found = $&found"
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "decision_errors = $&errors"
echo "pd_hold_ok = $&pd_hold_ok"
echo "strobed_supply_ua = $&run_ua"
echo "pd_supply_na = $&pd_na"
else
echo "trips_found_lowcm = $&found"
echo "offset_lowcm_mv = $&offset_mv"
echo "hysteresis_lowcm_mv = $&hysteresis_mv"
echo "decision_errors_lowcm = $&errors"
echo "pd_hold_ok_lowcm = $&pd_hold_ok"
end
end
.endc
.end
