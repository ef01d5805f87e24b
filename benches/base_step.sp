* Small-signal gain against the base code, steps about the 12 dB code, gain code 16, loop on
.param iref_27c=10u ref_cm=1.0 ref_diff=0.298
.param base_code=0 gain_code=16 target_db=12 reach=2
.csparam target_db={target_db}
.csparam reach={reach}
.csparam supply={vdd}
.include benches/include/ip.spice
.include benches/include/fixed_ref.spice
.include benches/include/held_codes.spice
vpd pd_in 0 0
vclk clk_in 0 0
vloop loop_in 0 {vdd}

* SOURCE AND LOAD, 100 OHM DIFFERENTIAL
vsp emf_p 0 dc 0 ac 1
vsn emf_n 0 dc 0 ac 1 180
rsrcp emf_p rfin_p 50
rsrcn emf_n rfin_n 50
rloadp rfout_p 0 50
rloadn rfout_n 0 50

.control
set num_threads=1
let gains = 0*vector(32)
let known = 0*vector(32)

* CODES TO SIMULATE, BISECTION FOR THE 12 DB CODE FIRST, THEN THE CODES ABOUT IT
* The bisection assumes a monotonic gain only to locate the code. Every step near it is then
* simulated code by code, so a step that is not positive still shows.
let lo = 0
let hi = 31
let found = 32
let stage = 0
let code = 31
while stage < 4
  if known[code] = 0
    let rest = code
    let bit = 0
    while bit < 5
      let level = supply*(rest - 2*floor(rest/2))
      alter vbase$&bit dc=$&level
      let rest = floor(rest/2)
      let bit = bit + 1
    end
    ac lin 1 2.44e9 2.44e9
    let gains[code] = db(v(rfout_p) - v(rfout_n))
    let known[code] = 1
    setplot const
    destroy ac1
  end
  if stage = 0
    if gains[31] < target_db
      let stage = 4
    else
      let stage = 1
      let code = 0
    end
  else
    if stage = 1
      if gains[0] ge target_db
        let hi = 0
        let stage = 2
      else
        let stage = 2
      end
    else
      if gains[code] ge target_db
        let hi = code
      else
        let lo = code
      end
    end
    if stage = 2
      if hi - lo > 1
        let code = floor((lo + hi)/2)
      else
        let found = hi
        let stage = 3
        let code = found - reach - 1
        if code < 0
          let code = 0
        end
      end
    else
      if stage = 3
        let code = code + 1
        if code > found + reach
          let stage = 4
        end
        if code > 31
          let stage = 4
        end
      end
    end
  end
end

* STEPS INTO EACH CODE WITHIN REACH OF IT
let lowest = found - reach
let highest = found + reach
if lowest < 1
  let lowest = 1
end
if highest > 31
  let highest = 31
end
let step_min = 100
let step_max = -100
let code = lowest
while code le highest
  let step = gains[code] - gains[code-1]
  if step < step_min
    let step_min = step
  end
  if step > step_max
    let step_max = step
  end
  let code = code + 1
end

let g0 = gains[0]
let g31 = gains[31]
if found < 32
  echo "code_12db = $&found"
  echo "base_step_min_db = $&step_min"
  echo "base_step_max_db = $&step_max"
end
if known[0] = 1
  echo "gain_code0_db = $&g0"
end
echo "gain_code31_db = $&g31"
.endc
.end
