# Design notes

Each entry is a design failure met while building the IP, with its cause and the fix. Figures name
the bench and corner that showed them. Runs are schematic simulations unless stated.

## Signal path

- **Output stage compressed 0.65 dB at 0 dBm output** (block chain bench, tt). A 75 um pair at
  48 uA/um has a negative third-order term there. Widening the pair to 250 um (14 uA/um, just under
  the zero crossing of that term) brought it to 0.10 dB.
- **Interstage detuned 0.8 to 0.9 dB at ss_hot** (block chain bench). 50 fF of secondary MIM with a
  high-Q load moved the tank by the MIM's 11% corner shift. We cut the MIM to about 10 fF and tune with
  inductance and device capacitance, which leaves 0.07 dB or less.
- **Base codes spanned only 3.6 dB** (block chain bench, tt). With the driver at gm/ID 8 to 12 its gain
  follows current only about as I^0.5, so the 2.4:1 current span of the plan was not enough. The
  offset went from 16 to 12 units, which gives 5.6 dB.
- **Loop lift of 10 to 16 mV gave only +1 dB of P1dB** (block P1dB bench, tt). Bounding the lift by
  IGAIN into the replica alone capped it. The loop current now enters at VFB and reaches the replica
  through the 2.2 kohm filter resistor, so the resistor's drop adds to the lift. P1dB rose by 3 dB.
- **VCT from the PTAT current into a poly resistor would swing 0.56 to 1.11 V over corners** (hand
  estimate, not simulated). VCT now stacks two gate-source drops and a small resistor drop, and stays
  within 0.74 to 0.83 V where measured.

- **Cascode Vds reached 2.25 V at ff_cold with 0 dBm input** (whole-IP stress bench). The drain
  swung from 0.35 to 3.49 V while the cascode gate sat at VDD. Each cascode gate now sits on its own
  capacitive divider (MIM from its drain, MIM to ground, DC from VDD through a poly resistor) and
  follows about a sixth of the drain swing, which brings the cascode to 1.72 V. The divider's
  capacitance detuned both tanks by about 2 dB, so both transformers were retuned (interstage
  4.0 nH and 8.5 nH halves, output primary MIM 14 x 14 um).
- **2.1 dB of gain expansion at the 7 dBm input** (whole-IP compress bench, tt). Most of it was the
  bench: its second transient started from the first run's inductor state, which kicked VFB to 0.07 V.
  The deck now resets before it alters the level. The rest came from a 1.5:1 loop output mirror, now
  1:1.
- **Loop settling of 32 ns** (whole-IP settle bench, tt). The one-way mirror node collapsed to VDD in
  the dead zone and had to slew back near threshold, and 1.2 pF filters added to it. The filters went
  to 600 fF, which gave 19.4 ns at tt. The settle deck also stepped to -10 dBm, where the loop sits at
  its dead-zone edge and VFB moves only 3 mV. It now steps to -6 dBm, 3 dB below the loop-on input
  P1dB at tt.

- **Loop settling of 22.25 ns at ss_cold** (whole-IP settle bench). The one-way mirror node still sat
  at VDD inside the dead zone. A rectifier node that never cuts off replaced it: the sense side reaches
  it through a pfet mirror with a standing 5 uA, the reference pair and the dead zone (a third of
  IGAIN) are taken from it, and a diode and an lvt follower, biased about 1 uA at the crossover, take
  the excess or the shortfall. Settling is now 10.4 to 14.1 ns over the four corners.
- **VFB pole of about 4.8 ns** once the mirror was fixed (whole-IP settle bench). The 2.2 kohm series
  resistor is now 0.1 kohm and the output mirror scales 1:6 into VFB.
- **VFB ripple of 27 to 43 mV** (whole-IP settle bench). A 600 fF VFB filter resonated with the
  secondary's leakage inductance near 4.88 GHz. It is now 2.5 pF, which leaves 2.8 to 5.6 mV peak to
  peak. That is still 10 to 24 times a quarter of the 5% band, so the ripple guideline of the design
  review is not met.
- **No-RF offset from the first rectifier** (whole-IP gain bench, ff_cold). A 2 uA crossover left
  0.4 uA in the diode, 3 mV of VFB and a 0.06 dB gain step between loop on and off. A 1 uA crossover
  brings it to 0.2 mV and 0.02 dB.
- **Power-down pin rippled 1.2 mV at 0 dBm input** (whole-IP stress bench, ff_cold). The clamps on
  RF-carrying nodes coupled the carrier onto PD through their gate-drain capacitance, which pushed the
  inverters on PD past 1.98 V. Every clamp gate now sits on a filtered copy of PD (20 kohm, 200 fF),
  and the pin ripples 0.05 mV.
- **VREG pin 33 mV below VDD at ss_cold** (block chain bench), so the bias block's output pfet had no
  headroom. The pin now lands in an nfet diode near 0.8 V and the current is turned round inside the
  driver block into the replica stack. The follower is 1000 um wide and VCT sits at 0.65 to 0.69 V.
- **12 dB point below base code 2 at ss_hot and ff_cold** (whole-IP gain bench over codes). A 1 kohm
  high-po driver load cut the driver's own spread but widened the whole path's to 2.6 dB, because the
  generic-poly load partly cancels the output stage's corner trend. The load is now 325 ohm generic
  poly, which moves the whole curve down by about 1.5 dB and puts the 12 dB point at codes 8 to 21.
- **Gain changes by 0.24 to 0.34 dB between -20 and -12 dBm at the 12 dB code** (block chain bench,
  loop off), against 0.2 dB. It is the output stage compressing at 0 dBm output. Lower and higher
  current density, 20% more current and a doubled drain load all left it at 0.2 to 0.45 dB. This is
  still open.

- **Transformer halves uncoupled** (design review of the first landed circuit, block chain bench,
  ff_cold). Each primary half coupled only to the facing secondary half, so a centre tap saw the whole
  half inductance in the even mode and the output pair's second harmonic (0.23 V at the drains) passed
  to the secondary. Both transformers are now four coupled half-windings, 0.9 between the halves of a
  winding, with the differential L, k = 0.75 and Q = 10 kept and 0.3 of coupling left to the even mode.
  The drains' second harmonic is 0.045 V at 0 dBm input, ff_cold.
- **Drain 1.46 V a side at 0 dBm and cascode Vds 2.04 V at +3 dBm** (block chain bench, ff_cold, with
  the four-winding model). The 155 ohm drain-to-drain load let the drains swing into the supply. The
  output transformer is now 4.4 nH to 6.2 nH with 17 um and 14 um MIM squares, tuned with the
  detector's input load in place, for about 90 ohm. The drains swing 1.29 V a side at 0 dBm and the
  cascode sees 1.893 V at +3 dBm (whole-IP stress benches, ff_cold).
- **Full-scale gain of 10.54 dB at ss_cold_lowrc** (whole-IP gain bench). The driver's generic-poly load
  at its low corner cost 1.3 dB against ss_cold, the input termination's low corner 0.6 dB, and the
  detector's load detuned the low-MIM output tank. The driver load is now 1.13 kohm of poly in parallel
  with a triode nfet gated from VDD, which conducts most with fast devices at high supply and so narrows
  the spread over corners. The base offset went from 16 to 13 units and the interstage secondary to
  17.5 nH. Code 31 gives 13.30 to 15.56 dB, and the 12 dB point falls at codes 3 to 18 with a step of
  0.28 dB or less (gain_codes bench, five corners).
- **Compression of 1.03 dB at ff, 1.62 V, 85 C with low passives** (compress bench), 0.68 dB with the
  four-winding model alone. At 85 C the PTAT bias raises the output current and the cascode's
  gate-source drop, and at 1.62 V the 0.64 V a side that 6 dBm needs into 155 ohm left the cascode
  0.50 V. Into the 90 ohm load 6 dBm needs 0.55 V a side, and compression is 0.23 dB there.
- **Driver compresses 0.31 to 0.52 dB at the second calibration level** (driver_linearity block bench at
  the 12 dB code of each corner; +0.07 dB at ff_cold). Velocity saturation of the 0.15 um driver at
  its low base codes is the cause. Three attempts were made at tt. (1) Wider fingers at the same
  current (52.2 and 61.2 um) cut it from 0.41 to 0.13 dB, but widened the gain spread between ss_hot and
  ss_cold_lowrc by about 0.5 dB, which lost either the range or the full-scale margin. (2) Narrower
  fingers (30 and 22.5 um) gave 0.65 and 0.68 dB. (3) A poly load in place of the triode gave 0.36 dB,
  so the load is not the cause. This is still open.
- **Full-scale gain of 12.80 dB at ss_cold_lowrc with the extracted core, and a base step of 0.43 dB
  at three sigma at ff_cold** (gain_codes and base_step benches). The 1.13 kohm poly load followed its
  resistance corner (1.1 dB between ss_cold and ss_cold_lowrc), and the 12 dB code fell at low codes,
  where each step is coarsest. The load is now 3.4 kohm of poly beside a 5 um triode that carries most
  of the conductance, and the base DAC spans 24 to 73.6 uA in 1.6 uA units. Code 31 gives 13.51 to
  15.17 dB, the 12 dB code falls at 4 to 16, and the step at three sigma is 0.26 to 0.29 dB. Two other
  loads were tried: poly alone spread the full-scale gain over 3.5 dB, and triode alone made the driver
  expand 0.42 dB at the second level at ff_cold.
- **Even-mode mu of -2.8 at tt** (stability_cm bench, new). The input pins showed negative even-mode
  conductance near 2.5 GHz and again from 16 to 40 GHz once the transformer halves were coupled. The
  driver's Cgd looks into an inductive even-mode load at the primary's centre tap, and nothing at the
  pins damped the even mode. The 100 ohm termination is now two 50 ohm halves whose centre goes to VSS
  through a 1 pF MIM, so the even mode sees about 25 ohm above a few GHz while the pins still take no
  DC. Even-mode mu is 1.21 at every corner.

## Detector and comparator

- **Detector lost saturation at ss_hot** (detcmp_transfer). With a 200 uA PTAT tail the output fell
  to 0.58 V and the slope to 30 mV/dB, because the drop scales with the tail current, which rises when
  hot, while the device gain falls. The tail is now 16 times IBIAS and the reference common mode
  1.0 V, which gives 42 mV/dB at ss_hot.
- **A constant-overdrive tail spread 113 to 220 uA over corners** (detcmp_transfer), wider than a
  plain mirror. It was dropped.
- **Comparator hysteresis of +-6.3 mV at a 100 MHz strobe** (detcmp_compare). The SR latch loaded the
  StrongARM outputs unevenly depending on its state. Inverters now buffer the outputs into a NOR
  latch, and the hysteresis is 0.1 mV.
- **4.88 GHz ripple of 7 to 9 mV on a single-pole detector filter** (detcmp_settle). A second RC
  section brings it to about 0.2 mV.

- **StrongARM precharge nodes rose 0.8 mV above VDD at full drive** (whole-IP stress bench,
  ff_cold). Ripple on the detector outputs coupled through the input pair's gate-drain capacitance into
  nodes held by 1 um precharge pfets, so those pfets saw more than the 1.98 V limit. The precharge
  pfets are now 8 um wide, which cuts the overshoot to about 0.12 mV. Capacitors on those nodes were
  tried and removed, because they slowed integration at a 0.75 V input common mode and gave wrong
  decisions.
- **Detector settling of 29.9 ns at ss_cold** (detcmp_settle), against the 30 ns between a code
  change and the strobe. The second filter resistor doubled and the capacitors shrank, which cuts the
  slow time constant from about 5.8 to 4 ns. Part of the old figure was the bench, whose final-level
  window followed a strobe and took its kickback.

- **Stress row at ff_cold: 1.98009 V on the comparator's precharge pfet** (whole-IP stress bench,
  0 dBm input, VDD 1.98 V). Every device that sits across the rails is at the limit, so any carrier
  ripple on a rail-level node breaks it. Three attempts are recorded. (1) Precharge pfets widened from
  1 to 8 um: the overshoot fell from 0.8 to 0.12 mV. (2) Power-down clamps in the driver and core moved
  to a filtered PD: the PD pin's ripple fell from 1.2 to 0.05 mV, which cleared the inverters on PD.
  (3) A 10 kohm and 50 fF filter at the comparator inputs: the overshoot fell only to 0.088 mV, so most
  of the coupling takes another path, and the filter added 5 ns to the detector and comparator
  settling at ss_cold. It was taken out again. The row stays open at 1.9801 V.

- **Comparator offset of 11.2 mV at three sigma at ff_cold** (trip bench, 30 samples, sigma 3.67 mV)
  against the 10 mV that the calibration budget allows. The input pair of 6 um2 was too small. It is
  now 24 um at L = 0.5 (12 um2), which gives 5.3 mV, and the precharge pfets doubled to 16 um so that
  the larger Cgd does not lift the precharged nodes further.
- **Detector slope of 37.3 mV/dB at ss_hot** (trip bench, 35.8 at three sigma) against 40 mV/dB at the
  first trip. Low mobility at 85 C lowers K, and a larger load would leave too little headroom at
  1.62 V (0.76 V output common mode). The quad went from 15 to 18 um at L = 3, which gives
  44.2 mV/dB (42.4 at three sigma). The overdrive falls by about 10% and the trips move up about
  0.1 dB with the larger gate load.
- **Dead zone under three sigma at ff_cold** (quiescent bench, 30 samples, schematic core). Turning
  the loop on with no RF moved the gain by 0.072 dB, VFB by 0.93 mV and the stage current by 1.33% at
  three sigma. At -20 C the dead zone of IGAIN/3 (about 9 uA) sat under the transconductor's
  weak-inversion offset. At 0.42 IGAIN the step is 0.039 dB on the schematic and 0.025 dB on the
  extracted core. IGAIN/2 was tried and dropped for its cost in P1dB extension (1.12 dB extracted) and
  hot compression (0.80 dB).

## Bias

- **Bias outputs woke in 68 to 107 ns** (bias_wake). Charge from the cascode line dumped onto a small
  cascode-bias node, and channel charge kicked the mirror gate. A 3.2 pF decap on the cascode bias and
  a 40 uA reference branch bring it to 20 to 24 ns.
- **6% mirror-ratio error** (bias_dc). A single wide finger did not match narrow ones because the
  kit's models are binned by width. Every ratio is now made of identical fingers.
- **1.9% output error over the compliance range** (bias_dc). Cascodes of L = 0.15 um had too little
  output resistance. L = 0.5 um gives 0.7%.

## Current DAC

- **Code steps settled to only 0.44 LSB in 35 ns** (idac_codes, tt). Cells switched fully off fell
  into triode, and their channel charge kicked the pfet gate line by 39 mV. Each cell now steers its
  current to IOUT or to VSS, at the cost of the current of the unselected units.
- **Wake-up took 77 ns at ff and 85 C** (idac_codes). The gate line moved about 80 mV at power-down and
  the 10 uA reference recovered it slowly. The unit went from 8 to 4 um and the reference to 20 uA.
- **Wake-up took 124 ns after a 49 us power-down at ff and 85 C** (scratch run of idac_codes). The
  reference's pfet switch leaked onto the held gate. That switch is now an nfet, which sits at about
  -0.5 V gate-source when off, and the other power-down switches use L = 1 um.

## Output stage replica

- **Output stage at 1.49 times its replica ratio at ff_cold** (quiescent bench, schematic; +10.3% at tt,
  within 1% at the 1.62 V corners). The output devices' Vds follows VDD less the cascode's Vgs (0.69 to
  1.10 V), while the diode-connected replica's cascode is pushed into triode and its Vds stays near VFB
  (0.65 to 0.74 V). The 0.15 um devices follow Vds through DIBL. Lowering the output cascode gates
  would cost the cascode's stress margin. The figure is bounded by the rows that hold at that current
  (gain, compression, stress, supply current at tt) and stays open.
- **Replica ratio spread of 5.4 to 10.1% sigma** (quiescent bench, 30 samples, every corner). The
  10 x 0.15 um replica in moderate to weak inversion dominates.

### Level-shifted replica, tried and not landed

The bias block's IQ output is a cascoded mirror that stays in compliance up to VDD - 0.4 V (bias_dc
block bench), so the replica's drain can be raised. We let IQ enter at the replica cascode's drain
and closed the diode from there to VFB with a common-gate lvt pfet. Its gate sat one lvt pfet Vgs and
one lvt nfet Vgs below VDD, which held IQ at VDD - 0.5 to VDD - 0.64 V and kept the replica cascode
saturated. The shifter's 10 uA was sunk at VFB and returned at IQ, and the loop's mirror fed IQ. The
attempts below are schematic runs on a branch that was not merged.

1. Replica at two fingers (1:25). The core_iq deck gave 25.2, 24.0 and 26.4 at tt, ss_cold and
   ff_cold. The first version overshot by 18.7% and settled in 27.2 ns at ss_cold (settle bench),
   because the shifter's pole at IQ sat near the loop's crossover. A 0.8 pF capacitor from IQ to VFB
   made the replica a plain diode above that pole and gave 4.2% and 14.9 ns. Some mismatch samples
   ran away until the loop mirror's standing current and its sink moved from VFB to IQ. The replica
   ratio was then 21.5% at ff_cold at three sigma (quiescent, 30 samples, sigma 4.4 to 6.8%).
   Longer sinks for the standing current (L = 2 um) moved sigma by under 0.5%.
2. Replica at four fingers (1:12.5), IQ doubled to 280 uA. Sigma fell to 3.0 to 4.5%. The saturated
   replica cascode no longer added series resistance to the diode and the replica's gm doubled, so
   the loop lift fell from 63 to 21 mV (settle bench step, tt) and P1dB extension to 1.30 dB. A loop
   mirror of 1:12, 1:15 and 1:18 in place of 1:6 gave lifts of 40, 49 and 58 mV, extensions of 1.68
   and 1.82 dB for the first two, and settling at ss_cold of 14.5, 16.5 and 19.0 ns. At 1:15 with the
   sink trimmed to 145 uA the replica ratio was -19.7 to +19.1% at three sigma. The gain at ff_cold,
   however, fell from 14.69 to 12.36 dB (gain bench, schematic), because the old replica's error had
   overbiased the stage there (4.4 mA a side against the 2.96 mA meant).
3. IQ raised to 336 uA. The ratio held at -17.1 to +17.7% at three sigma, core_iq was met, ff_cold
   gain came back to 13.51 dB, P1dB extension was 3.24 dB, and the model's expansion was 0.52 dB at
   three sigma (tt, worst corner, schematic). But at ss_hot base code 0 gave 12.63 dB (gain_codes),
   so the first calibration step had no code to search and the model's calibrated gain reached
   14.8 dB at three sigma there.

The third version was also drawn on the symmetric floorplan, with the level shift and a 20 x 20 um
bypass on the axis (DRC and LVS clean, core_iq 12.30, 11.99 and 12.45 at tt, ss_cold and ff_cold).
On that extracted core the replica ratio spread to -20.8 to +21.6% at three sigma (ss_cold and
ff_cold, sigma 5.9 and 6.9% against 4.4 and 5.2% on the schematic), P1dB extension was 1.28 dB at
tt, because the taller axis added 3.1 fF to each gate lead, and settling at ss_cold reached 20.6 ns
until IQ and NO were spaced from the sense filter tracks (19.8 ns).

The cause is the spread of full-scale gain over the corners. With the replica correct and IQ PTAT,
full-scale gain runs from 13.5 dB at ff_cold to 16.6 dB at ss_hot, which the base DAC's range
cannot cover at both ends. The old replica's error hid this by overbiasing ff_cold. The fix needs an
output-stage bias that is less PTAT, or a base DAC with a wider range, before the level-shifted
replica can land. The replica rows stay open with the attempts above.

## Drawn core

- **Extracted gain of 11.6 dB against 13.25 dB on the schematic** (gain bench, tt, first layout). Every
  net ran to a bus on the right and the drains were collected on metal4 plates, which left about 100 fF
  on each of GP and GN (37 fF between them) and 160 fF on each of CP and CN. The rows now end at the
  bus, the drain plates are gone, the output drains and cascode strips stay in local interconnect, each
  unit is contacted on one side and the cascodes sit in pairs, which gave 12.83 dB.
- **Compression of 1.31 dB at ff_cold with the extracted core** (compress bench). The sense gates
  carried 35 fF of wiring against a 20 fF coupling capacitor. The gate resistors and coupling
  capacitors now sit at the sense row with the top plate on the sense gate, and the capacitor is 44 fF,
  which gave 0.86 dB.
- **DRC failures on the way to a clean core** (pa_core configuration). Metal3 via pads were under the
  minimum area. The latch-up rules failed until tap strips went under every row. Magic merged metal5
  landings with the MIM's own via3 contacts, so the landings sit beside the capacitor. Unwired gate
  contacts were under the metal1 minimum area and get a metal1 tab.

- **Stress of 1.9815 V at ff_cold with the first drawn core** (stress bench, extracted core; 1.9802 V
  with the schematic core). The PD pin rippled 1.3 mV, which pushed the bias block's power-down
  inverter past the limit. The DN strap started above the PD track, so PD crossed the DP strap alone
  (183 aF against 38 aF), the PD filter bar sat over the VCASP plate, and VFB's second harmonic reached
  PD through the next track. The paired straps now share one height, the PD bar ends the resistor row
  below the drain straps and the PD track is spaced 3 um from its neighbours, which gives 1.9802 V.
- **Loop settling of 20.6 ns at ss_cold with the extracted core** (settle bench; 16.9 ns with the
  schematic core). The mirror nodes NA, NY and NO carry 60 to 80 fF of wiring at a few uA, which slows
  the falling edge. The output mirror's standing current went from 5 to 10 uA, with 60 uA taken off
  VFB, which gives 19.8 ns.
- **P1dB extension of 1.39 dB at tt with the extracted core** (p1db bench; 3.30 dB with the schematic
  core). With the loop off, the extracted core's P1dB is 11.55 dBm against 9.36 dBm on the schematic,
  while the loop-on P1dB moves only 0.3 dB. In scratch runs that dropped the extracted capacitance by
  group, the GP and GN wiring alone brought the loop-off P1dB back to 9.99 dBm, and the bias-node
  couplings made no difference. GP carries cross-couplings to the other side's cascode source and
  drain (GP to cn 1.66 fF against GN to cp 0.57 fF, GP to DN 1.38 fF against GN to DP 0.21 fF), and GN
  3.8 fF more to VSS than GP. Attempts: (1) the dead zone at IGAIN/2, 0.42 IGAIN and 0.375 IGAIN gave
  1.12, 1.24 and 1.30 dB; (2) the GP strap moved beside DP removed the GP to DN term and gave 1.18 dB
  with 0.08 dB less gain; (3) 20% and 40% more IGAIN gave 1.21 and 1.29 dB, because the loop-on P1dB
  moves only 0.1 dB with loop strength. The gate wiring of the output array needs to be made
  symmetric. The floorplan below was drawn for it.

### Symmetric floorplan, tried and not landed

We drew the core mirror-symmetric about the axis of the differential pair. The gates enter at the
bottom edge, from the interstage, and the drains leave at the top edge towards the output
transformer. Side P is drawn left of the axis and side N is its mirror image, each with its 25
output units, its 25 cascode units, its gate lead, its VSS lead and its cascode gate network
(divider bars, lower arm, upper arm). Every gate is contacted below its row. The replica and its
cascode stand on the axis between the halves. The VFB resistor, the sense pair and the reference
pair stand on the axis below them, with 10 x 5 um left free under the replica for a level shift.
The bias rows, their bus and the bias capacitors stand right of the core, and the loop's nets
reach the axis along a corridor of tracks under the core, which every gate and VSS lead crosses
alike.

Metal that carries the output current takes at most 1 mA DC per um of width, for up to 10 mA a
side. The VSS band over the output row and the VSS leads are on metal4 and metal5, the drain bands
on metal4 and metal5, and six 1.2 um metal3 straps a side join the output drains to the cascode
sources.

Wiring capacitance in fF of the extracted core (`signoff extract signoff/pa_core.toml pa_core`,
parasitics "c"), as printed by `scripts/coupling.py build/extracted/pa_core.spice`. The total is
over all nets. Before, the first drawn core (b564c47):

| net | total | to VSS | GP | GN | CP | CN | DP | DN |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| GP | 40.76 | 19.55 |  | 6.60 | 5.29 | 1.66 | 0.41 | 1.38 |
| GN | 39.91 | 24.02 | 6.60 |  | 0.57 | 3.40 | 0.21 | 0.20 |
| CP | 79.79 | 29.59 | 5.29 | 0.57 |  | 17.33 | 14.22 | 7.15 |
| CN | 80.59 | 35.45 | 1.66 | 3.40 | 17.33 |  | 1.18 | 14.75 |
| DP | 84.94 | 19.10 | 0.41 | 0.21 | 14.22 | 1.18 |  | 22.43 |
| DN | 89.39 | 13.58 | 1.38 | 0.20 | 7.15 | 14.75 | 22.43 |  |

After, the symmetric core (a branch that was not merged):

| net | total | to VSS | GP | GN | CP | CN | DP | DN |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| GP | 28.04 | 20.66 |  | 0.00 | 4.08 | 0.00 | 0.04 | 0.00 |
| GN | 28.04 | 20.67 | 0.00 |  | 0.00 | 4.08 | 0.00 | 0.04 |
| CP | 51.24 | 24.11 | 4.08 | 0.00 |  | 0.00 | 16.23 | 0.00 |
| CN | 51.24 | 24.11 | 0.00 | 4.08 | 0.00 |  | 0.00 | 16.23 |
| DP | 43.72 | 9.47 | 0.04 | 0.00 | 16.23 | 0.00 |  | 0.28 |
| DN | 43.72 | 9.47 | 0.00 | 0.04 | 0.00 | 16.23 | 0.28 |  |

- **P1dB extension of 1.43 dB at tt with the symmetric core** (p1db bench, tt; 3.02 dB with the
  schematic core). Every coupling now equals its mirror image and GP to DN is gone, but the
  loop-off P1dB is still 11.36 dBm. Scratch runs of the loop-off half of the p1db deck on the
  extracted netlist, against the same run's loop-on waveform, gave 11.41 dBm unchanged, 10.58 dBm
  (2.23 dB) without GP and GN to VSS, 10.20 dBm (2.61 dB) without any GP or GN capacitor and
  11.01 dBm without any CP, CN, DP or DN capacitor. The extension follows the gates' capacitance
  to VSS, about 0.035 dB a fF. Trial extractions without the tap strip under the output row, with
  a thinner gate track or without the lower gate lead moved it by only 0.3 to 3 fF each. Magic's
  extraction of one half of the output row with its gate track alone gives 15.7 fF from GP to VSS
  and the substrate, so most of it sits in the array (gate fingers beside their source strips),
  as it did in the first drawn core (19.6 and 24.0 fF). Attempts: (1) the symmetric redraw gave 1.34 dB; (2)
  source strips in local interconnect without metal1, a 0.3 um gate track and VSS leads 4 um from
  the gate leads took GP to VSS from 24.4 to 20.5 fF and gave 1.43 dB; (3) VSS metal4 kept off
  the output drain level took CP to VSS from 26.7 to 24.1 fF and gave 1.43 dB, the best of
  the symmetric core. What remains is the interstage's tuning against the array's own gate capacitance, not
  the core's wiring.
- **Loop settling of 20.2 ns at ss_cold with the first symmetric core** (settle bench). SS and SR
  ran from the axis under the bias rows to a bus on their far side and carried 106 fF each, against
  70 fF before. Moving the bus between the core and the bias rows and keeping the two tracks apart
  in the corridor gave 86 fF and 19.8 ns.
- **Calibrated gain of 13.75 dB at ss_hot and a base_step sample with no 12 dB code at
  ss_cold_lowrc** (whole run on a fresh clone of 81fd80c, extracted symmetric core). The lighter
  wiring raised the gain by about 0.5 dB at every corner (14.04 dB at tt, 15.48 dB at ss_hot). At
  ss_hot the first code at 12 dB fell from 5 to 2, and in the model's samples the base search ran
  to code 0, where one sample kept 13.69 dB. At ss_cold_lowrc, sample 17 of the base_step bench
  reached only 11.35 dB at code 31, and the replica ratio spread to -30.8 to +87.7% at three sigma.
  Both rows are met with the first drawn core, so the symmetric core did not land. It needs a base
  DAC that reaches lower, and a replica whose spread does not grow with the layout, first. The
  first drawn core stays, with P1dB extension of 1.10 dB.

## Loop settling at each corner's own levels

The settle bench now runs a level sweep at base code 31 and gain code 16 with the loop on, and steps
from -20 dBm to 3 dB below that corner's input P1dB and to the compression row's 7 dBm level, each
held 100 ns after its rising and its falling edge. Figures below are from `signoff sim` runs of that
bench on the extracted core, except where a run is called a scratch run. A scratch run is the same
deck on the extracted netlist with the named elements edited by hand.

- **Loop settling of 24.7 ns at ss_hot, with the averaged VFB 5.2% past its final level** (settle
  bench, rising edge to -7.93 dBm). The earlier deck stepped to -3.9 dBm at every corner, which is
  above the input P1dB at ss_hot, where the loop slews and hardly overshoots, and it read the final
  level 40 ns after the step, still on the tail. The cause is VFB itself. VFB is the common mode of
  GP and GN, so while the loop lifted it, the lift reached the sense gates through their 44 fF
  coupling capacitors (GSP rose 7 mV and SS 5 mV at a constant gate swing), and the transconductor
  took that as more drive. This positive feedback through a derivative peaked the small-step
  response. The reference gates now take VFB through an equal capacitor and resistor, so it reaches
  both inputs of the transconductor alike. A scratch run gave 0.9% overshoot and 18.6 ns.
- **Falling edge at ss_cold 0.4 ns slower with the reference network** (19.4 against 19.0 ns,
  scratch). While VFB moves, the four gate networks pass about 1 uA through their resistors into
  ISENSE, which pulled ISENSE and the sinks' gate line VSN down by 8 and 5 mV. The gate resistors
  now return to ISENSE through 33 kohm with a small capacitor (GB). A 0.5 pF capacitor there slowed
  the wake-up at ss_cold from 102 to 160 ns, because ISENSE charges it and the four gate networks
  from 10 uA. 130 fF and 50 fF gave the same settling (18.2 ns at ss_hot, 17.75 ns at ss_cold) and
  147 and 134 ns of wake-up, so it is 50 fF. Without the capacitor the ss_cold falling edge takes
  18.2 ns (scratch).
- **The drawn reference network cut the loop's lift at ss_hot by 18%** (step of 24.1 against
  29.6 mV, settling 19.4 ns). The local capacitor column fills from the right, and the two new
  capacitors had pushed the sense pair's capacitors two places to the left, which lengthened GSP and
  GSN.
  The sense capacitors now come first, and the column starts a fixed distance inside the array's
  right edge, since the eight hanging gate resistors moved the sense row 8.5 um to the left.
- **Falling edge at ss_cold still 19.4 ns with the drawn network.** SS rose about 210 mV at the
  backoff level and slewed back at the sink's 20 uA into 300 fF and its wiring before the
  transconductor came out of saturation, and VFB then followed with its own 4.3 ns pole. The sense
  and reference filters went to 130 fF, which gave 17.75 ns with the lift unchanged (49.18 and
  29.37 mV at ss_cold and ss_hot against 49.17 and 29.36 mV, scratch). Two other changes were tried in scratch runs and not taken. 30 uA
  sinks gave 18.2 ns, but cut the ss_hot lift from 29.4 to 24.3 mV. A 1.5 pF VFB filter in place of
  2.5 pF gave 16.9 ns, but raised the raw VFB ripple at ss_cold from 15.7 to 22.3 mV.
- **P1dB extension at tt of 1.079 to 1.095 dB against 1.103 dB before** (p1db bench, four drawn
  versions). The VFB track of the reference capacitors first ran between GP and GN and added 1.1 and
  1.7 fF to them. VFB and the reference gates now take the bottom tracks of that channel. What is
  left is on the sense gates, which now carry about 1.4 fF more to quiet nets (reference gates, GB
  and VFB), and that lifts the loop-off P1dB from 11.782 to 11.790 dBm. Putting the earlier
  capacitances of GSP and GSN back into the new extraction gave 1.102 dB. The earlier capacitances of
  the drains, VFB, IQ or the cascode sources, or the reference capacitors and the SS and SR
  capacitors taken out, moved the loop-off P1dB by 0.003 dB or less, and the earlier GP and GN
  couplings raised it to 11.798 dBm (scratch runs). Another track order gave 11.798 dBm, and a wider
  spacing round GSP and GSN added to their capacitance. The row stays open at 1.095 dB.
- **Stress at ff_cold up from 1.9802 to 1.9804 V, and stress_top from 1.9803 to 1.9805 V** (CI run
  of acb3bf7, repeated with the stress benches). The worst device is the bias block's power-down
  inverter, whose Vgs grows as the PD net swings below ground, and the PD net's carrier ripple rose
  from 111 to 129 uV (lowest point -0.232 to -0.369 mV). Three changes of the drawn core had put more
  carrier on the core's PD input. The resistor row had moved 8.5 um left with the longer hanging
  bars, which lengthened PD's metal2 run beside the VFB track. The drain capacitor column had
  started lower, so the DP wire across the bus came 6 um above PD's pad (4 aF, which alone cost
  0.04 mV). The smaller SS capacitor left the PD filter's last bars bare under the VCASP landing in
  metal4 and metal5, and their middle node took 0.077 against 0.053 fF from VCASP's 193 mV of carrier.
  The rows below the hanging bars now keep their earlier place, the drain wires keep 8 um above PD's
  pad, and a VSS metal3 plate joins the far column's bottom plate to the left column's over the
  resistor row. PD's lowest point is now -0.150 mV, and both rows read 1.9802 V (stress benches,
  ff_cold), with the settling and the P1dB extension unchanged (18.16 ns at ss_hot, 1.095 dB).
- **A base_step draw with no 12 dB code at ss_cold_lowrc** (CI run of acb3bf7, repeated with the
  base_step bench at 30 samples: sample 28 reaches 11.63 dB at base code 31). The nominal full-scale
  gain is unchanged (13.359 against 13.362 dB before the repair), since the new resistors and
  capacitors carry no DC current, but the same sample numbers now give other draws (sample 1: 12.15
  against 13.72 dB). The earlier core misses the same way at other seeds: 2 and 1 of 60 draws at
  seeds 2 and 3 (lowest 11.52 dB), against 1 and 1 of 60 with this core (lowest 11.89 dB). With a
  mismatch sigma of 0.57 to 0.75 dB on 13.36 dB, the base DAC's top at ss_cold_lowrc does not cover
  three sigma. This is the shortfall that the symmetric core met (Symmetric floorplan); it needs the
  gain plan over the corners that the replica ratio also waits on. With the PD repair above the
  draws moved again, and in the whole run of 7dbae09 every draw finds a code (0.056 to 0.268 dB at
  three sigma), so the rows read as met there while the shortfall at other seeds stands.
- **Calibrated gain of 13.16 dB at ff_cold, three sigma of 12 model samples** (whole run on a fresh
  clone of 7dbae09), with the calibrated expansion at 2.25 dB at ss_cold and 1.88 dB at tt against
  1.38 and 1.33 dB in the run of 5f985c3. The nominal runs hardly moved (12.58 against 12.59 dB at
  ff_cold, expansion 0.542 against 0.533 dB at ss_cold), and the same model bench on the core of
  548b8ad gives 13.12 and 13.25 dB at ff_cold at seeds 2 and 3, where this core gives 13.16 and
  13.23 dB. At ss_cold, seeds 2 to 6 give 1.59 to 2.62 dB of expansion with this core and 1.34 to
  1.93 dB with the earlier one, with means over the 60 samples of 0.70 and 0.65 dB. A 12-sample
  three sigma moves by a few tenths of a dB from draw to draw, so both rows follow the draw: the
  ff_cold calibrated gain has a sigma of about 0.19 dB on 12.6 dB and no margin under 13 dB at three
  sigma. The loop's lift at the second level is 1 to 3% larger at codes 16 to 31 than before (tt:
  72.4 against 70.3 mV at code 31), which is the one nominal change in the model's inputs. Both rows
  stay open, and the planted detector fault, which the cal_gain row catches, cannot be judged while
  that row misses.

After these changes the bench settles in 12.0 to 18.2 ns over the five corners and both levels,
with at most 1.9% overshoot, and the slowest edge is the rising one at ss_hot. On the schematic
the ss_hot rising edge went from 12.0 to 13.65 ns, because the removed peaking had also sped it up,
and the slowest edge at ss_cold from 14.9 to 14.1 ns. The P1dB extension on the schematic is 2.984
dB against 2.986 dB before (p1db bench, tt).

## Calibration

- **Gain search ran to code 31 with CAL_FAIL at ss_hot and ff_cold** (calibrate on transistors, first
  landed netlists, outside CI). The second level was one input (-2 dBm) and one reference taken from
  the typical circuit, and at ss_hot that level lay beyond what the loop could hold. The calibrate
  bench now runs a level sweep first (`benches/calibrate_level.sp`, reset codes 16 and 16, loop on,
  -20 dBm and then 1 dB steps from -6 to +6 dBm) and puts the second level 3 dB below that
  circuit's own input P1dB. Its reference is the detector level for 12 dB of gain there, on the
  line through the two trip references in log terms (0.298 V for 0 dBm and 0.900 V for 10 dBm).
- **Base search held code 0 at ss_hot, gain search ran to 31 with CAL_FAIL, 10.69 dB** (`make
  calibrate CORNER=ss_hot`, extracted core, controller with three settling cycles). The search
  starts by jumping from the held code 16 to code 0, which moves the path by about 3 dB, and the
  driver's gate feed (20 kohm into 0.8 pF of coupling capacitance) had not followed 30 ns later.
  The output was still 0.9 dB high at the first strobe, so the comparator read "reached". The
  controller now waits 12 more cycles (120 ns) before the first strobe of each level, and the logic
  bench models a jump of more than one code, or a switch of level or loop, as taking 100 ns. The
  same run then held base code 7, gain code 0 and 12.63 dB, before the gain-code change below.

- **Calibrated gain up to 13.28 dB at three sigma at ss_hot** (model bench, 12 samples, extracted
  core). The gain DAC's current moves the output stage's no-RF bias even with the loop off. At gain
  code 0 the class-AB rectifier sits at its 1 uA crossover and the output mirror adds about 6 uA at
  VFB, while from code 16 the dead-zone sink holds the rectifier below crossover (VFB 0.7928 V
  against 0.7873 V at tt, about 0.35 dB of gain). The base search ran at the held gain code and the
  gain search then ended at code 0 or 1, so the small-signal gain rose after step 1. The controller
  now clears the gain code together with LOOP_EN when a search starts, so step 1 calibrates the
  bias that step 2 starts from, and the model does the same.

We ran the whole two-step search on transistors outside CI with `make calibrate CORNER=...` (64
steps allowed at ss_hot and ss_cold_lowrc, 40 at tt, extracted core), after all three fixes, and
set the model's nominal run at the same corner beside it (`signoff sim signoff/pa.toml model`,
extracted core).

| Corner | Uncalibrated input P1dB | Second level | Codes found (base, gain) | Steps | Gain after calibration | Model: codes, gain |
|---|---|---|---|---|---|---|
| tt | 2.03 dBm | -0.97 dBm | 16, 0 | 18 | 12.35 dB | 15, 21, 12.04 dB |
| ss_hot | -3.91 dBm | -6.91 dBm | 5, 5 | 12 | 12.01 dB | 4, 31 with CAL_FAIL, 12.08 dB |
| ss_cold_lowrc | 0.14 dBm | -2.86 dBm | 19, 0 | 21 | 12.34 dB | 21, 11, 12.48 dB |

The model finds the base code within two codes of the transistors and the calibrated gain within
0.35 dB, but its second step runs much higher. Its level sweep puts the input P1dB 0.5 to 1.1 dB
lower than the transistors' (1.55, -4.99 and -0.33 dBm), and a whole-path transient at tt (base code
18, gain code 0, -1.45 dBm, 25 ns) gave 12.43 dB where the model reads the gain below the second
reference. Most of that difference is the model's driver, whose describing function on a resistive
load compresses by 0.29 dB at -1.56 dBm where the transient's driver stage stays flat. The second
step of the model is therefore not yet held to the transistors, and the expansion row that depends on
it stands open.

## Model

- **0.14 dB of false compression at -20 dBm** (model, tt). Output-stage tables in 150 mV gate steps
  made the describing function's spline bend where the device does not. The table now steps by
  50 mV near the bias.
- **A lift of 1.5 mV at -30 dBm, where the loop is inside its dead zone** (model, tt). The sense
  node's shift came from a spline that rang between table points. The shift is now taken from the
  table's own balance with no RF, and the loop table is linear in the shift.
- **Two of 12 ff_cold samples ran off the detector table** (model, ff_cold). The RF-gate sweep now
  spans +-1.44 V.
- **Three-sigma expansion above 1 dB after calibration** (row cal_expansion, model, 12 samples). We
  made three attempts, each a whole model run at the four calibration corners.
  1. References from the model's own detector law, step 1 at the held gain code: expansion met at
     every corner (0.87 dB at ss_cold), but the calibrated gain reached 13.28 dB at ss_hot, and the
     base code sat two codes under the transistors' at tt (16 against 18) because that law puts the
     first reference at 0.2907 V instead of the bench's 0.298 V.
  2. The bench's references: base code 18 at tt as on transistors, expansion 1.18 dB at tt (two
     samples).
  3. Step 1 at gain code 0, as the controller now does: calibrated gain 11.80 to 12.99 dB, expansion
     1.33 dB at tt and 1.38 dB at ss_cold (whole run of cf806a7).
  The cause is the model's second step. Its level sweep and AM-AM read 0.3 to 0.5 dB more
  compression at the second level than the whole-path transient, so its gain search ends at codes
  8 to 31 where the transistors stop at code 0 (tt, ss_cold_lowrc) or 5 (ss_hot), and at those codes
  the loop lifts the gain above its small-signal value. In its nominal tt run the driver's
  describing function loses 0.25 dB between -12 and -1.45 dBm (2.75 to 2.50 dB of stage gain at
  base code 15), while the transient's driver stays flat. Not fixed.
- **Model's second step against the transistors, tried and not landed** (model, 12 samples, extracted
  core of b564c47; AM-AM against a whole-path transient at the transistors' codes and
  second levels, tt -0.97, ss_hot -6.91 and ss_cold_lowrc -2.86 dBm). These runs are on a branch that
  was not merged.
  1. The driver on a tuned load from the interstage primary's impedance, averaged over the swing:
     the AM-AM shape error at -1 dBm fell from 0.54 to 0.32 dB at tt.
  2. The interstage as a two-port, fitted from the path deck, in the output gates' admittance
     averaged over the secondary swing: shape error within 0.04 dB at tt, 0.05 dB at ss_hot and
     0.16 dB at ss_cold_lowrc up to the second level, and 0.20 to 0.35 dB in absolute gain from the
     model's small-signal gain at those codes (driver 2.85 dB against 2.62 dB on transistors at
     -20 dBm, tt).
  3. The detector's source node held over the carrier period: its trip on the 0.900 V reference
     moved from 10.61 to 10.38 dBm (model tables, tt) against 9.91 dBm on the trip bench.
  With all three the nominal codes were 15 and 14 at tt (16 and 0 on transistors), 19 and 0 at
  ss_cold_lowrc as on transistors, and 6 and 31 with CAL_FAIL at ss_hot (5 and 5). Expansion rose to
  1.59 dB at tt and 1.86 dB at ss_cold, and every ff_cold sample stopped at gain code 0 or 1, where
  the rectifier at its crossover lifts the small-signal gain about 0.3 dB, so the calibrated gain
  reached 13.27 dB at ff_cold against 13 dB. Because that row is met with the present model, the
  change did not land. The remaining cause is the model's detector, which trips the second
  reference about 0.5 dB above the transistors'.

## Corner crossings

Each block's shortest bench was run once, outside CI, at the crossings that the specification's ranges
allow, with `make crossings` (`scripts/crossings.py`, which calls `signoff sim scripts/crossings.toml`
for each bench). The table below is from the netlists of the signal-path repair (branch merge
c437a5a, schematic core), before the path retune, the detector, comparator and dead-zone changes and
the drawn core, and it was not run again after them. The extra corners are ss_cold_hv (ss, 1.98 V,
-20 C, high passives), ff_hot_lv (ff, 1.62 V, 85 C, low), ss_hot_lowrc (ss, 1.62 V, 85 C, low),
ff_cold_highrc (ff, 1.98 V, -20 C, high), ff_hot_lv_highrc (ff, 1.62 V, 85 C, high), and fs and sf
at 1.8 V and 27 C. Negative compression is expansion.

| Corner | Gain (dB) | Compression (dB) | Replica error (%) | Loop gain step (dB) | Bias IQ error (%) | DAC DNL (LSB) | Trip 1 (dBm) | Trip 2 (dBm) | Comparator offset (mV) | Function |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 14.58 | -1.14 | 10.3 | 0.004 | -0.30 | 0.0003 | -0.01 | 9.89 | 0.76 | 1 |
| ss_cold_hv | 14.27 | -1.90 | 12.5 | 0.004 | 0.72 | 0.016 | 0.09 | 9.80 | 0.22 | 1 |
| ff_hot_lv | 14.17 | 0.23 | 11.5 | 0.003 | -1.11 | 0.011 | -0.10 | 10.01 | -0.17 | 1 |
| ss_hot_lowrc | 14.33 | 0.43 | 0.7 | 0.001 | -0.50 | 0.012 | -0.09 | 9.99 | 0.36 | 1 |
| ff_cold_highrc | 16.55 | -0.53 | 49.7 | 0.009 | -0.38 | 0.016 | 0.12 | 9.83 | 0.66 | 1 |
| ff_hot_lv_highrc | 15.39 | -0.19 | 11.7 | 0.003 | -1.11 | 0.011 | -0.08 | 10.27 | 0.98 | 1 |
| fs | 14.82 | -1.31 | 6.6 | 0.003 | 0.54 | 0.050 | -0.03 | 9.87 | -0.19 | 1 |
| sf | 14.31 | -0.95 | 14.8 | 0.004 | -1.14 | 0.050 | -0.01 | 9.88 | 0.16 | 1 |

- **Gain of 11.97 and 11.92 dB, compression of 1.03 and 1.07 dB, and a failed function bench at
  ff_hot_lv and ss_hot_lowrc** (crossings on the first landed netlists). Heat at low supply with low
  passives left too little gain and headroom. The signal-path repair (four-winding transformers, the
  90 ohm output load and the driver's triode load) cleared both.
- **Detector slope of 30 to 31 mV/dB at ff_hot_lv and ss_hot_lowrc, 38 at ff_hot_lv_highrc** (trip
  bench at the crossings, before the detector quad was widened) against 40 mV/dB. The wider quad adds
  about 15% at ss_hot; the crossings were not run again after it.

## Benches

- **Whole-IP decks with the controller ran at half the speed of the others.** ngspice lowers trtol to 1
  for the whole circuit once an XSPICE device is present. The function and calibrate decks set
  xtrtol to 7, the default of every other deck, which halved the function bench's time.
- **Calibrate bench ran past its 30 minutes in a whole run at tt.** The run is held at its 20 ps step
  throughout, so its time follows the simulated nanoseconds (103,574 points for 1.72 us and the level
  sweep). A coarser step cannot help, because the gain bench at tt reads 13.56, 13.39, 13.25 and
  13.07 dB at 10, 20, 25 and 30 ps. The IP is awake from its operating point, so the bench now
  clocks 48 of the controller's 50 wake cycles at 400 MHz while the search stays at 100 MHz.
  CAL_DONE comes 359 ns sooner with the same codes (16 and 0) and gain (12.35 dB), in 8.5 minutes
  alone against 10.0 (runs side by side, tt). KLU, bypass and looser tolerances gave no speed.
- **Code sweep and P1dB sweep near their time limit in a whole run.** The code sweep now runs 14 ns a
  code at up to 12 ps, which reads 0.03 dB less gain at every code with the steps unchanged within
  0.001 dB (tt, ss_hot). The P1dB sweep goes from -20 dBm straight to -12 dBm and then in 1 dB steps
  of 20 ns, and its figures move by 0.01 dB or less (tt, ss_hot). Alone they take 3.4 and 3.5
  minutes against 5.1 and 4.8.
