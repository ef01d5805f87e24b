"""Decks of the model's block simulations, as text around the run's header and netlist."""
from .spice import ROOT

CARRIER = 2.44e9
IREF_27C = 10e-6
REF_CM = 1.0


def preamble(title, header, netlist):
    return f"* {title}\n.include {header}\n.include {netlist}\n"


# PATH AC AT EACH BIAS

PATH = """
* SUPPLY AND CONTROLS
vsupply vdd 0 {vdd}
vpd pd 0 0
vloop loop_en 0 0
vrefp refp 0 {ref_cm}
vrefn refn 0 {ref_cm}

* BIAS CURRENTS FROM THIS RUN'S BIAS AND DAC SIMULATION
* The bias block and DACs take hundreds of Newton iterations an operating point when joined to the
* path, so they are simulated apart and their currents come in here as sources.
ibase_src vdd ibase dc IBASE
igain_src vdd igain dc IGAIN
iq_src vdd iq dc IQ
isense_src vdd isense dc ISENSE
idet_src vdd idet dc IDET
ireg_src vdd ireg dc IREG

* SOURCE AND LOAD, 1 V EMF A SIDE
vsp sp 0 dc 0 ac 1
vsn sn 0 dc 0 ac 1 180
rsp sp rfin_p 50
rsn sn rfin_n 50
rloadp rfout_p 0 50
rloadn rfout_n 0 50

* VFB FORCE, OPEN UNTIL THE SWING STEPS
vforce vfb_force 0 0
rforce vfb_force vfb 1e12

* SIGNAL PATH AND DETECTOR, AS INSTANCED IN PA_TOP
xdrv vdd 0 rfin_p rfin_n drvp drvn vct ibase ireg pd pa_drv
xint drvp drvn vct gp gn vfb pa_xfmr lpri=8.0n lsec=17.5n cpw=2.09 cpl=2.09 csw=2.09 csl=2.09
xcore vdd 0 gp gn vfb dp dn iq isense igain loop_en pd pa_core
xout dp dn vdd rfout_p rfout_n 0 pa_xfmr lpri=4.4n lsec=6.2n cpw=17 cpl=17 csw=14 csl=14
xdet vdd 0 rfout_p rfout_n refp refn detp detn idet pd pa_det
cw_drvp drvp 0 25f
cw_drvn drvn 0 25f
cw_gp gp 0 25f
cw_gn gn 0 25f
cw_dp dp 0 30f
cw_dn dn 0 30f
cw_outp rfout_p 0 40f
cw_outn rfout_n 0 40f
cw_ibase ibase 0 40f
cw_igain igain 0 40f
cw_iq iq 0 30f
cw_detp detp 0 10f
cw_detn detn 0 10f
"""

PATH_STEP = """
alter ibase_src dc=BASE_CURRENT
alter igain_src dc=GAIN_CURRENT
alter vloop dc=LOOP_LEVEL
op
let vfb_op = v(vfb)
let gate_op = v(xdrv.gatep)
let vct_op = v(vct)
let sense_gate_op = v(xcore.gsp)
let ss_op = v(xcore.ss)
let sr_op = v(xcore.sr)
let gm_op = @m.xdrv.xm1.msky130_fd_pr__nfet_01v8[gm]
echo MODEL op_LABEL $&vfb_op $&gate_op $&vct_op $&sense_gate_op $&ss_op $&sr_op $&gm_op
ac lin 1 {carrier} {carrier}
let emf = v(sp) - v(sn)
let gate = v(xdrv.gatep) - v(xdrv.gaten)
let primary = v(drvp) - v(drvn)
let secondary = v(gp) - v(gn)
let drain = v(dp) - v(dn)
let output = v(rfout_p) - v(rfout_n)
let detector = v(xdet.gate_p) - v(xdet.gate_n)
let input_db = db(gate/emf)
let driver_db = db(primary/gate)
let interstage_db = db(secondary/primary)
let stage_db = db(drain/secondary)
let transformer_db = db(output/drain)
let gain_db = db(output/emf) + db(2)
let sense_ratio = mag(v(xcore.gsp)/v(gp))
let cascode_ratio = real(v(xcore.vcasp)/v(dp))
let detector_ratio = mag(detector/output)
echo MODEL ac_LABEL $&input_db $&driver_db $&interstage_db $&stage_db $&transformer_db $&gain_db $&sense_ratio $&cascode_ratio $&detector_ratio
"""


SWING_STEP = """
let forced = op1.vfb_op + SHIFT
alter vforce dc=$&forced
alter rforce=1e-3
ac lin 1 {carrier} {carrier}
let interstage_db = db((v(gp) - v(gn))/(v(drvp) - v(drvn)))
echo MODEL swing_LABEL $&interstage_db
"""


def path_ac(header, netlist, currents, steps, shifts=()):
    """op and AC at the carrier for each (label, base current, gain current, loop) in steps.

    Then, with the last step's bias, the interstage ratio with VFB forced from the first step's
    level by each of shifts, labelled by index.
    """
    body = PATH.format(vdd="{vdd}", ref_cm=REF_CM)
    for name in ("IBASE", "IGAIN", "IQ", "ISENSE", "IDET", "IREG"):
        body = body.replace(f" {name}\n", f" {currents[name.lower()]:.6e}\n")
    control = [".control", "set num_threads=1", "let vdd_value = @vsupply[dc]"]
    for label, base_current, gain_current, loop in steps:
        control.append(PATH_STEP.replace("LABEL", label).replace("BASE_CURRENT", f"{base_current:.6e}")
                       .replace("GAIN_CURRENT", f"{gain_current:.6e}")
                       .replace("LOOP_LEVEL", "$&vdd_value" if loop else "0").format(carrier=CARRIER))
    for index, shift in enumerate(shifts):
        control.append(SWING_STEP.replace("LABEL", str(index)).replace("SHIFT", f"{shift:.6g}")
                       .format(carrier=CARRIER))
    control += [".endc", ".end", ""]
    return preamble("path op and AC at the carrier for each bias", header, netlist) + body + "\n".join(control)


# BIAS AND DAC CURRENTS

BIAS = """
* SUPPLY AND PTAT REFERENCE, AS THE WHOLE-IP BENCHES FEED IT
vsupply vdd 0 {vdd}
vpd pd 0 0
biref vdd iref i=IREF_27C*(temper+273.15)/300.15
riref vdd iref 20meg

* CODES
BITS

* BLOCKS
xbias vdd 0 iref pd idacb idacg ibase iq isense idet ireg pa_bias
xdacb vdd 0 idacb base0 base1 base2 base3 base4 ibase pd pa_idac5
xdacg vdd 0 idacg gain0 gain1 gain2 gain3 gain4 igain pd pa_idac5

* RECEIVERS AT THEIR OPERATING LEVELS
vmbase ibase 0 0.8
vmgain igain 0 0.7
vmq iq 0 0.8
vmsense isense 0 1.4
vmdet idet 0 0.75
vmreg ireg 0 0.8

.control
set num_threads=1
let vdd_value = @vsupply[dc]
op
let fixed = vector(6)
let fixed[0] = i(vmq)
let fixed[1] = i(vmsense)
let fixed[2] = i(vmdet)
let fixed[3] = i(vmreg)
let fixed[4] = i(vmbase)
let fixed[5] = i(vmgain)
echo MODEL fixed $&fixed
STEPS
.endc
.end
"""

BIAS_STEP = """alter vbaseBIT dc=$&vdd_value
alter vgainBIT dc=$&vdd_value
op
let bit_current = vector(2)
let bit_current[0] = i(vmbase)
let bit_current[1] = i(vmgain)
echo MODEL bit $&bit_current
alter vbaseBIT dc=0
alter vgainBIT dc=0
"""


def bias(header, netlist):
    """Bias outputs and both DACs at code 0, then with each bit alone, since the cells add."""
    bits = "\n".join(f"v{name}{bit} {name}{bit} 0 0" for name in ("base", "gain") for bit in range(5))
    steps = "".join(BIAS_STEP.replace("BIT", str(bit)) for bit in range(5))
    body = BIAS.replace("BITS", bits).replace("STEPS", steps).replace("IREF_27C", f"{IREF_27C:g}")
    return preamble("bias outputs and DAC bit currents", header, netlist) + body


# OUTPUT STAGE AND BIAS LOOP, DC

CORE = """
* SUPPLY, CONTROLS AND BIAS CURRENTS FROM THIS RUN'S BIAS SIMULATION
vsupply vdd 0 {vdd}
vpd pd 0 0
vloop loop_en 0 {vdd}
iq_src vdd iq dc IQ
isense_src vdd isense dc ISENSE
igain_src vdd igain dc IGAIN

* GATES ON VFB AS THE SECONDARY HOLDS THEM, ONE SIDE DRIVEN
vdrive drive 0 0
bgp gp 0 v=v(vfb)+v(drive)
bgn gn 0 v=v(vfb)
vdp dp 0 {vdd}
vdn dn 0 {vdd}

* CASCODE GATES FOLLOW THEIR DIVIDERS AT THE CARRIER
bcasp xcore.vcasp 0 v={vdd}+CASCODE_RATIO*(v(dp)-{vdd})
bcasn xcore.vcasn 0 v={vdd}+CASCODE_RATIO*(v(dn)-{vdd})

* SENSE NODE AND SENSE GATES, FORCED THROUGH RESISTORS THAT START OPEN
vss_level ss_level 0 0
vdelta delta 0 0
bss ss_force 0 v=v(ss_level)+v(delta)
rss ss_force ss_meter 1e12
vmss ss_meter xcore.ss 0
vgs_level gs_force 0 0
rgsp gs_force xcore.gsp 1e12
rgsn gs_force xcore.gsn 1e12

xcore vdd 0 gp gn vfb dp dn iq isense igain loop_en pd pa_core

.control
set num_threads=1
let vdd_value = @vsupply[dc]

* QUIESCENT, LOOP OFF AND ON
alter vloop dc=0
op
let vfb_off = v(vfb)
echo MODEL loop_off $&vfb_off
alter igain_src dc=0
op
let vfb_off_zero = v(vfb)
echo MODEL loop_off_zero $&vfb_off_zero
alter igain_src dc=IGAIN_VALUE
alter vloop dc=$&vdd_value
op
let quiescent = vector(4)
let quiescent[0] = v(xcore.ss)
let quiescent[1] = v(xcore.sr)
let quiescent[2] = v(xcore.gsp)
let quiescent[3] = v(vfb)
echo MODEL quiescent $&quiescent
let ss_natural = v(xcore.ss)
alter vss_level dc=$&ss_natural

* LOOP TRANSFER, SENSE NODE FORCED
alter rss=1e-3
dc vdelta DELTA_SWEEP igain_src GAIN_SWEEP
let loop_vfb = v(vfb)
echo MODEL loop $&loop_vfb
LOW_CODES
* SENSE PAIR, BOTH GATES FORCED
alter igain_src dc=0
alter rgsp=1e-3
alter rgsn=1e-3
dc vgs_level SENSE_SWEEP vdelta SS_SWEEP
let sense_current = i(vmss)
echo MODEL sense $&sense_current

* OUTPUT DEVICE AND CASCODE, ONE SIDE, LOOP OFF
* The stage turns on within a few hundred millivolts of its bias, so the gate steps are fine there
* and coarse below, where the device is nearly off.
alter vloop dc=0
alter igain_src dc=IGAIN_VALUE
alter rss=1e12
alter rgsp=1e12
alter rgsn=1e12
dc vdrive DRIVE_LOW_SWEEP vdp DRAIN_SWEEP
let drain_current = -i(vdp)
let gate_voltage = v(gp)
echo MODEL drain_low $&drain_current
echo MODEL gate_low $&gate_voltage
dc vdrive DRIVE_SWEEP vdp DRAIN_SWEEP
let drain_current = -i(vdp)
let gate_voltage = v(gp)
echo MODEL drain $&drain_current
echo MODEL gate $&gate_voltage
.endc
.end
"""


def sweep_text(start, stop, step):
    """A DC sweep's limits; the stop is nudged past rounding so that its own point is kept."""
    return f"{start:.9g} {stop + 1e-3 * step:.9g} {step:.9g}"


LOW_CODE = """alter igain_src dc=GAIN
dc vdelta DELTA_SWEEP
let low_vfb = v(vfb)
echo MODEL loop_low $&low_vfb
"""


def core(header, netlist, currents, cascode_ratio, low_gains, grids):
    """DC tables of the drawn core: loop transfer, sense pair and one output side.

    The loop transfer also runs at the gain DAC's low codes, where VFB moves fastest with the code
    as the dead zone grows from nothing.
    """
    low = "".join(LOW_CODE.replace("GAIN", f"{gain:.6e}") for gain in low_gains)
    body = CORE.replace("CASCODE_RATIO", f"{cascode_ratio:.6g}").replace("LOW_CODES", low)
    for name in ("IQ", "ISENSE", "IGAIN"):
        body = body.replace(f" {name}\n", f" {currents[name.lower()]:.6e}\n")
    body = body.replace("IGAIN_VALUE", f"{currents['igain']:.6e}")
    for key, grid in grids.items():
        body = body.replace(key, sweep_text(*grid))
    return preamble("drawn core DC tables", header, netlist) + body


# DRIVER DEVICE, DC

DRIVER = """
* SUPPLY AND BIAS CURRENTS FROM THIS RUN'S BIAS SIMULATION
vsupply vdd 0 {vdd}
vpd pd 0 0
ibase_src vdd ibase dc IBASE
ireg_src vdd ireg dc IREG

* GATE AND DRAIN OF ONE SIDE FORCED, THE OTHER ON VCT
vgate gate_force 0 0
rgate gate_force xdrv.gatep 1e-3
vswing swing 0 0
bdp drvp 0 v=v(vct)+v(swing)
vdn drvn vct 0
vinp inp 0 0
vinn inn 0 0

xdrv vdd 0 inp inn drvp drvn vct ibase ireg pd pa_drv

.control
set num_threads=1
dc vgate GATE_SWEEP vswing SWING_SWEEP
let drain_current = -i(bdp)
echo MODEL drain $&drain_current
let vct_level = v(vct)
echo MODEL vct $&vct_level
.endc
.end
"""


def driver(header, netlist, currents, grids):
    """DC table of one driver device, gate against drain swing about VCT."""
    body = DRIVER.replace("IBASE", f"{currents['ibase']:.6e}").replace("IREG", f"{currents['ireg']:.6e}")
    for key, grid in grids.items():
        body = body.replace(key, sweep_text(*grid))
    return preamble("driver DC table", header, netlist) + body


# DETECTOR, DC

DETECTOR = """
* SUPPLY AND BIAS CURRENT FROM THIS RUN'S BIAS SIMULATION
vsupply vdd 0 {vdd}
vpd pd 0 0
idet_src vdd idet dc IDET

* REFERENCE PINS ABOUT THEIR COMMON MODE, RF GATES FORCED ABOUT THE SAME MIDPOINT
vref reference 0 0
brefp refp 0 v=REF_CM+v(reference)
brefn refn 0 v=REF_CM-v(reference)
vrf rf_level 0 0
bgp gp_force 0 v=REF_CM+v(rf_level)
bgn gn_force 0 v=REF_CM-v(rf_level)
rgp gp_force xdet.gate_p 1e-3
rgn gn_force xdet.gate_n 1e-3
vinp inp 0 REF_CM
vinn inn 0 REF_CM

xdet vdd 0 inp inn refp refn outp outn idet pd pa_det

.control
set num_threads=1
dc vrf RF_SWEEP vref REF_SWEEP
let difference = v(outp) - v(outn)
let common = (v(outp) + v(outn))/2
echo MODEL difference $&difference
echo MODEL common $&common
.endc
.end
"""


def detector(header, netlist, currents, grids):
    """DC table of the detector: output difference against RF-pair and reference-pair inputs."""
    body = DETECTOR.replace("IDET", f"{currents['idet']:.6e}").replace("REF_CM", f"{REF_CM:g}")
    for key, grid in grids.items():
        body = body.replace(key, sweep_text(*grid))
    return preamble("detector DC table", header, netlist) + body


# COMPARATOR OFFSET, TRANSIENT

COMPARATOR = """
* SUPPLY AND STROBE
vsupply vdd 0 {vdd}
vpd pd 0 0
vclk clk 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)

* INPUT DIFFERENCE RAMPED ACROSS THE STROBES ABOUT THE DETECTOR'S COMMON MODE
vramp ramp 0 pwl(0 RAMP_LOW RAMP_END RAMP_HIGH)
binp inp 0 v=COMMON+v(ramp)/2
binn inn 0 v=COMMON-v(ramp)/2

xcmp vdd 0 inp inn clk pd q qb pa_cmp
cq q 0 5f
cqb qb 0 5f

.control
set num_threads=1
tran 50p STOP 0 50p
let k = 0
let decisions = vector(STROBES)
let inputs = vector(STROBES)
while k < STROBES
  let at = 14n + k*10n
  meas tran qk find v(q) at=$&at
  meas tran rk find v(ramp) at=$&at
  let decisions[k] = qk
  let inputs[k] = rk
  let k = k + 1
end
echo MODEL decision $&decisions
echo MODEL input $&inputs
.endc
.end
"""


def comparator(header, netlist, common, span, strobes):
    """Decisions at each strobe while the input difference ramps from -span to +span."""
    stop = 10e-9 * strobes + 10e-9
    body = (COMPARATOR.replace("RAMP_LOW", f"{-span:.6g}").replace("RAMP_HIGH", f"{span:.6g}")
            .replace("RAMP_END", f"{stop:.6g}").replace("COMMON", f"{common:.6g}")
            .replace("STROBES", str(strobes)).replace("STOP", f"{stop:.6g}"))
    return preamble("comparator decisions on a slow input ramp", header, netlist) + body


# WHOLE PATH, TRANSIENT

WHOLE = """
.param carrier={carrier} iref_27c={iref} ref_cm={ref_cm} ref_diff=0.316
.param base_code=BASE gain_code=GAIN pin_dbm=-20
.include {root}/benches/include/ip.spice
.include {root}/benches/include/fixed_ref.spice
.include {root}/benches/include/rf.spice
.include {root}/benches/include/held_codes.spice
vrfamp rf_amp 0 {{sqrt(2*100*1e-3*10**(pin_dbm/10))}}
vloop loop_in 0 {{vdd}}
vpd pd_in 0 0
vclk clk_in 0 0

.control
set num_threads=1
save v(rfout_p) v(rfout_n)
tran 5p STOP 0 10p
set wr_singlescale
set wr_vecnames
wrdata whole.dat v(rfout_p) v(rfout_n)
echo MODEL whole 1
.endc
.end
"""


def whole(header, netlist, base, gain, stop):
    """The pa_top netlist as the gain bench drives it, at the found codes."""
    body = WHOLE.format(carrier=CARRIER, iref=IREF_27C, ref_cm=REF_CM, root=ROOT)
    body = (body.replace("BASE", str(base)).replace("GAIN", str(gain))
            .replace("STOP", f"{stop:.6g}"))
    return preamble("whole path at -20 dBm at the found codes", header, netlist) + body
