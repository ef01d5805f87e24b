* Output-stage bias with no RF, loop off and on, base code 31, gain code 16
.param iref_27c=10u ref_cm=1.0 ref_diff=0.298
.param base_code=31 gain_code=16 ratio=25 iq_27c=140u
.csparam ratio={ratio}
.csparam supply={vdd}
.include benches/include/ip.spice
.include benches/include/fixed_ref.spice
.include benches/include/held_codes.spice
vpd pd_in 0 0
vclk clk_in 0 0
vloop loop_in 0 0

* NOMINAL IQ, PTAT LIKE IREF
bnominal iq_nominal 0 v={iq_27c}*(temper+273.15)/300.15

* SOURCE AND LOAD, 100 OHM DIFFERENTIAL
vsp emf_p 0 dc 0 ac 1
vsn emf_n 0 dc 0 ac 1 180
rsrcp emf_p rfin_p 50
rsrcn emf_n rfin_n 50
rloadp rfout_p 0 50
rloadn rfout_n 0 50

.control
set num_threads=1

* The output stage's current is read at VDDPA and split between the sides by the drops across
* the two primary halves, which carry equal series resistance.
let vfb = vector(2)
let side_p = vector(2)
let side_n = vector(2)
let gain = vector(2)
let nominal = vector(2)
let pass = 0
while pass < 2
  if pass = 1
    alter vloop dc=$&supply
  end
  op
  let vfb[pass] = v(xdut.vfb)
  let nominal[pass] = v(iq_nominal)
  let drop_p = v(vddpa) - v(xdut.xout.p1r)
  let drop_n = v(xdut.xout.p2r) - v(xdut.dn)
  let side_p[pass] = i(vpa)*drop_p/(drop_p + drop_n)
  let side_n[pass] = i(vpa)*drop_n/(drop_p + drop_n)
  ac lin 1 2.44e9 2.44e9
  let gain[pass] = db(v(rfout_p) - v(rfout_n))
  setplot const
  let pass = pass + 1
end

let stage_off = side_p[0] + side_n[0]
let stage_on = side_p[1] + side_n[1]
let vfb_step_mv = 1000*(vfb[1] - vfb[0])
let iq_step_pct = 100*(stage_on/stage_off - 1)
let gain_step_db = gain[1] - gain[0]
let per_side = stage_on/2
let iq_ratio_pct = 100*(per_side/(ratio*nominal[1]) - 1)
let iq_imbalance_pct = 100*(side_p[1] - side_n[1])/per_side
let iq_side_ma = 1000*per_side
let vfb_v = vfb[1]
let gain_db = gain[1]
echo "vfb_step_mv = $&vfb_step_mv"
echo "iq_step_pct = $&iq_step_pct"
echo "gain_step_db = $&gain_step_db"
echo "iq_ratio_pct = $&iq_ratio_pct"
echo "iq_imbalance_pct = $&iq_imbalance_pct"
echo "iq_side_ma = $&iq_side_ma"
echo "vfb_v = $&vfb_v"
echo "gain_db = $&gain_db"
.endc
.end
