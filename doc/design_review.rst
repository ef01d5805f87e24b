Design review
=============

The plan was reviewed against the specification before any circuit was drawn. Each row below is a
fault that a reviewer could show with a worked case, the fix that went into the plan, and the test
or run that now covers it. Rows R1 to R11 come from the first review of the plan. Rows S1 and S2
come from a second reading of the plan and the specification. Rows T1 to T5 come from a review of the
first landed circuit, whose cases were simulated on its netlists, and T6 was found on transistors
outside CI. Rows V1 to V4 come from a review of commit b564c47, which measured CI on a clean clone. Row W1 comes from a review of the settle bench of commit 548b8ad, whose cases were simulated at each corner's own levels, and its fix changed the bias loop. Where a case is still open, the row says so and the case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 27 28

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The base DAC trimmed the output stage. At the code that gives 12 dB the stage ran near 1 mA a
       side, so the -12 dBm calibration level was large-signal for it and the gain found there
       differed from the small-signal gain by -0.6 to +1.9 dB across corners.
     - blocks calibration
     - The base DAC trims the driver. The output stage runs at a fixed bias from IREF whose gain at
       0 dBm output is within 0.2 dB of its small-signal gain.
     - ``calibrate`` bench at tt (row calibration). The model prints the gain at -12 dBm less the
       gain at -20 dBm at the found code at every corner (``flatness_db``, -0.08 to -0.31 dB
       nominal), which is the open case ``case_gain_flatness`` at ss_hot and ff_cold.
   * - R2
     - A linear 0.8 to 8 mA base DAC stepped 0.42 to 0.75 dB near 12 dB, and the controller sampled the
       comparator on the edge that moved the code. The error sum reached 1.03 to 1.36 dB.
     - blocks cal_gain
     - Offset-binary base DAC spanning about 2.4:1 from a PTAT IREF, step 0.3 dB or less near 12 dB,
       a full step in the error budget, and a five-cycle search step (settle 3, strobe, sample).
     - Logic bench (row ``logic_bench``) checks the five-cycle step and that the held code is the
       first one at or above the reference, over made-up tables with offsets of both signs. The
       model prints the step into the found code at every corner (``base_step_db``, 0.10 to 0.25 dB
       nominal) and carries it into ``cal_gain``.
   * - R3
     - A resistor from VDD set the driver's centre tap. At ss_cold it fell near 0.38 V and put the
       driver in triode, and with a 1:2 interstage the output device saw up to 5 V across gate and
       drain at 0 dBm input.
     - blocks stress, compression
     - VCT comes from a regulated follower near 0.8 V. The interstage is about 1:1.45. Drain
       amplitude stays under 1.35 V a side and IGAIN bounds the loop's lift.
     - ``stress`` bench at 0 dBm probes every device, sense and detector gates included, at every
       corner (first run at ff_cold). ``compress`` at ss_cold.
   * - R4
     - VFB moves only 20 to 76 mV over the loop's range, so a 5% band is 1 to 3.8 mV, below the
       carrier ripple. Raw VFB never settles and the figure would be meaningless.
     - loop_settling meaningless
     - Settle on VFB averaged over each carrier period, band from the step, ripple under a quarter
       of the band, and the two slowest poles budgeted together.
     - ``settle`` bench with ``measure/settle.py`` and its tests (exponential under ripple, both
       edges, a node that never settles, no step). The bench prints the raw ripple, which is still
       several times a quarter of the band, so that part stands in ``signoff/pending``.
   * - R5
     - The gain DAC biased the sense pair, but a square-law rectifier's output does not depend on its
       bias. Loop strength moved only 1.1 to 1.65 times over the code range.
     - blocks cal_expansion
     - Sense pairs on a fixed bias, and a transconductor with IGAIN as its tail turns their
       difference into lift, so strength is proportional to the code.
     - ``p1db`` bench at tt (row p1db_extension). The model prints the lift at the second level
       against the gain code (tt: 32, 54, 66 and 70 mV at codes 8, 16, 24 and 31). At ss_hot the lift
       falls with the code, which is the open case ``case_model_second_step``.
   * - R6
     - With no RF the mirrored difference of sense and reference pairs is pure mismatch, enough to
       move the quiescent current and the gain by 0.6 to 2.5 dB when the loop turns on.
     - blocks cal_gain at 3 sigma
     - A one-way mirror after a dead-zone current of at least three sigma of the mismatch.
     - ``p1db`` bench prints quiescent current with the loop on and off. Mismatch rows
       ``loop_vfb_step``, ``loop_iq_step`` and ``loop_gain_step`` at every corner. The model's
       samples carry the sense pairs' mismatch through its loop table into ``cal_gain`` and
       ``cal_expansion``.
   * - R7
     - The mirror that carried only the difference current had no standing current, so its falling
       edge slewed in weak inversion and took 13 to 40 ns at ss_hot.
     - may block loop_settling
     - Every mirror in the loop path carries a standing current.
     - ``settle`` bench, falling edge, every corner.
   * - R8
     - LOAD during a search was defined twice, PD one or two cycles before the last strobe let a
       powered-down comparator commit a code, and the status outputs were undefined on abort.
     - controller misbehaves
     - Precedence RST_N, PD, LOAD, search. PD aborts and restores the old codes. LOAD aborts and
       writes. An abort drops CAL_LEVEL and CAL_DONE. Raw PD blocks the strobe, and a decision
       sampled within two cycles of PD rising is never committed.
     - Logic bench (row ``logic_bench``): PD, LOAD and both together, one and three cycles long, on
       every cycle of the first, a middle and the last step of both levels, on three table sets,
       including the two commit cycles and the cycle after CAL_DONE, with the old loop state on and
       off. The directed controller bench keeps its mid-step cases.
   * - R9
     - A 2 x 50 ohm termination tied the pins to the driver's gate bias, so a DC-referenced source
       pulled the bias near 0 V.
     - circuit fails with a real source
     - 100 ohm of poly across the pins, series MIM capacitors to the gates, gate bias through large
       poly resistors, and power-down only on nodes inside.
     - Every RF bench drives the pins from a 100 ohm differential source referenced to ground
       (``benches/include/rf.spice``).
   * - R10
     - A k = 0.75, Q = 10 transformer loses at least 1.15 dB, and an 11% MIM shift detunes a
       MIM-heavy tank by 1 to 2.7 dB at ss_hot.
     - may block gain
     - Corner terms in the gain budget, detuning loss 0.5 dB or less, MIM only a modest share of
       each tank.
     - ``gain`` bench at ss_hot and ff_cold. The model's small-signal gain comes from an AC run of
       each stage and is held to the whole path with the extracted core (row ``model_gain``, 0.07 to
       0.15 dB).
   * - R11
     - A whole two-step search takes up to 64 steps, about 30 minutes of transient.
     - CI over time
     - The calibrate bench stops at CAL_DONE or after 40 steps, and the p1db bench has its own
       budget.
     - ``calibrate`` bench step bound (40 in CI, 64 with ``make calibrate``), CI run time per bench
       in the signoff report.
   * - S1
     - The driver sat in moderate inversion with fixed gate bias, so at -12 dBm it expanded by about
       0.55 dB at tt and 0.9 dB at ff_cold. The calibrated gain could then land near 10.65 dB at
       ff_cold while the model, with AM-AM of the output stage only, still passed.
     - blocks calibration at ff_cold
     - The 0.2 dB limit between -12 and -20 dBm applies to driver and output stage together. The
       driver runs at gm/ID near 11 with a 325 ohm generic-poly load, and the base DAC's offset is 16
       units. The model must carry the driver's and the output stage's AM-AM at the found code.
     - ``gain`` bench at the 12 dB code of each corner, at -12 and -20 dBm: driver and output stage
       together change gain by 0.10 to 0.33 dB, mostly in the output stage, so the case is still open
       and stands in ``signoff/pending``. The model carries the driver's and the output stage's
       AM-AM from DC tables by describing functions (``flatness_db`` at every corner).
   * - S2
     - PD falls and CAL_START follows a cycle later. The search strobes while the path is still
       waking, reads "not reached" and steps the base code about 2 dB high, then holds it.
     - wrong code held
     - The controller waits 50 cycles (500 ns) after PD falls or reset is released before the first
       search step, and remembers a CAL_START that arrives during the wait. The driver and detector
       must wake within that time.
     - Logic bench: CAL_START one cycle after PD falls, during the wake wait, during PD, in PD's
       last cycle, after a one-cycle PD and during the wake wait after reset, each against the codes
       of a fully woken path, whose model reads "not reached" for 400 ns after PD falls. The
       ``wake`` bench covers the output stage.
   * - T1
     - The lumped transformers coupled each half-winding only to the facing half of the other
       winding. With the halves of a winding coupled at 0.9, the output pair's second harmonic
       stays off the secondary and the drain peaks rise, so the cascode reached 2.005 V at +3 dBm in
       at ff_cold, and P1dB and PAE had been pessimistic.
     - hides stress
     - Both transformers are four coupled half-windings (0.9 between halves, differential L,
       k = 0.75 and Q = 10 kept), retuned. The output load went to about 90 ohm drain to drain, which
       holds the drains to 1.29 V a side at 0 dBm in at ff_cold.
     - Every row rerun at five corners. Project row ``stress_top`` (+3 dBm in, ff_cold): the output
       cascode peaks at 1.880 V on the extracted core, while rail devices miss by 0.3 mV (pending).
   * - T2
     - Slow transistors with low passives (ss, 1.62 V, -20 C) gave 10.54 dB at the full-scale code,
       so the 12 dB point left the DAC's range. At the second calibration level the driver
       compressed at the low base codes that ss_hot and ff_cold find.
     - blocks gain and calibration
     - Fifth locked corner ss_cold_lowrc. Driver load of 3.4 kohm poly in parallel with a triode
       nfet gated from VDD that carries most of the conductance, which narrows the spread over
       corners, and a base DAC of 24 to 73.6 uA in 1.6 uA units.
     - Locked ``gain`` row at five corners on the extracted core. Project rows on the
       ``gain_codes`` bench (full-scale gain of 13 dB or more, 12 dB code inside the range, step of
       0.3 dB or less, monotonic). Block bench ``driver_linearity`` at the 12 dB code of each
       corner: the driver's gain still moves by -0.25 to +0.17 dB at the second level (pending).
   * - T3
     - Compression at 6 dBm output was 1.03 dB at ff, 1.62 V, 85 C with low passives: heat raises the
       PTAT bias and the cascode's drop, and the low supply leaves the stack too little headroom.
     - misses compression at a crossing
     - The 90 ohm output load needs 0.55 V a side for 6 dBm instead of 0.64 V, which leaves the
       cascode 0.63 V.
     - Project row ``compression_hot`` (ff_cold at 85 C and 1.62 V).
   * - T4
     - Stability was shown for the differential two-port to 10 GHz only. Once the transformer halves
       were coupled, the input pins showed negative even-mode conductance from the driver's Cgd into
       its inductive centre-tap load (even-mode mu of -2.8 at tt).
     - unshown instability
     - Differential sweep to 40 GHz. The input termination is two 50 ohm halves whose centre goes to
       VSS through a 1 pF MIM, so the even mode sees about 25 ohm. The bias loop's own margin is the
       overshoot of its carrier-averaged step. With no RF the loop broken at VFB (block bench
       ``loop_break``, tt, voltage and current injection) peaks at -33 dB near 100 MHz, because the
       dead zone cuts its forward path, so its margin is taken at full drive, where it acts.
     - Locked ``stability`` row. Project rows ``stability_common`` (even-mode mu, 25 ohm ports,
       0.1 to 40 GHz) and ``loop_overshoot`` (overshoot of the averaged VFB step, every corner).
   * - T5
     - At ff_cold the output stage ran 1.47 times its replica ratio.
     - spreads quiescent current and gain
     - Not fixed. The output devices' Vds follows VDD less the cascode's Vgs (0.68 to 1.10 V), while
       the diode-connected replica's stays near VFB (0.65 to 0.74 V), and the 0.15 um devices follow
       Vds through DIBL. A level-shifted replica was built and meets both rows on the schematic, but
       it lands only with a new gain plan over the corners (row V3).
     - Core row ``core_iq`` on the extracted core and mismatch row ``replica_ratio`` at every corner,
       both pending.
   * - T6
     - The second calibration step used one level (-2 dBm) and one reference at every corner, set
       from the typical circuit. At ss_hot the output peaked at 8.9 dBm against the 10 dBm
       reference and the gain code ran to 31 with CAL_FAIL. Once the level followed the circuit, the
       base search at ss_hot held code 0, because the first strobe came 30 ns after the jump from
       code 16 to code 0, before the driver's gate feed had followed.
     - blocks calibration off typical
     - The calibrate bench sweeps the uncalibrated circuit first (reset codes, loop on) and puts
       the second level 3 dB below its input P1dB, with the reference for 12 dB of gain there. The
       controller waits 12 more cycles before the first strobe of each level.
     - ``calibrate`` bench at tt (row calibration) and ``make calibrate`` at ss_hot and
       ss_cold_lowrc, recorded in the design notes (12.01 and 12.34 dB). The model sets its second
       level the same way at every corner and sample. Logic bench with a path model that takes
       100 ns to follow a jump of codes or level.
   * - V1
     - CI failed on a clean clone after 57 minutes, because the calibrate bench at tt did not finish
       within its 30 minutes (27.6 minutes alone on the reviewer's run). The code sweep and the
       P1dB sweep took about 15 and 14 minutes a corner.
     - CI red
     - The calibrate bench clocks 48 of the controller's 50 wake cycles at 400 MHz, because the IP
       is awake from its operating point, and the search itself stays at 100 MHz. The code sweep
       runs 14 ns a code at up to 12 ps. The P1dB sweep goes from -20 dBm to -12 dBm and then in
       1 dB steps. Every bench keeps its figures within 0.03 dB (design notes, Benches).
     - The README's table of bench times at each bench's slowest corner, from the whole run named
       there (``make times``).
   * - V2
     - The drawn core lost the loop's P1dB extension (1.10 dB against 3.02 dB on the schematic).
       Every net ran to a bus on the right, with GP, GN, DP and DN side by side and unequal
       cross-couplings (GP to DN 1.38 fF against GN to DP 0.21 fF).
     - blocks p1db_extension
     - Open. A mirror-symmetric redraw with the gates in at one edge and the drains out at the other
       made every coupling equal its mirror image and gave 1.43 dB, but the extension follows the
       gates' own capacitance to VSS in the output array, and the lighter wiring raised the gain
       enough to push ss_hot to the bottom of the base DAC (calibrated gain 13.75 dB at three
       sigma), so it did not land.
     - Row p1db_extension (pending). Coupling tables before and after in the design notes, from
       ``scripts/coupling.py`` on the extraction.
   * - V3
     - The output pair ran at 37.3 times IQ at ff_cold against 25 within 10% (T5).
     - spreads quiescent current and gain
     - Open. IQ enters at the replica cascode's drain, held near VDD - 0.6 V, and a common-gate lvt
       pfet closes the diode to VFB. At 1:12.5 with 336 uA this met both rows on the schematic, but
       with the replica correct the full-scale gain spans 13.5 dB at ff_cold to 16.6 dB at ss_hot,
       which the base DAC cannot cover. It needs an output-stage bias that is less PTAT or a wider
       base DAC first.
     - Rows core_iq and replica_ratio (pending), three attempts in the design notes.
   * - V4
     - The model read about 0.4 dB more compression at the second level than the whole-path
       transient, so its gain search ran to codes 8 to 31 where the transistors stopped at 0.
     - blocks cal_expansion
     - Open. The driver on the interstage as a two-port in the gates' averaged admittance brought the
       AM-AM shape within 0.05 dB at tt and ss_hot, but the model's detector still trips the second
       reference about 0.5 dB high, and the change cost calibrated gain at ff_cold, so it did not
       land.
     - Rows cal_expansion (pending) and cal_gain, attempts in the design notes.
   * - W1
     - At ss_hot, codes 31 and 16, a step from -20 to -8.5 dBm held 200 ns settled in 27.2 ns with
       5.7% overshoot of the averaged VFB (the settle deck of 548b8ad with its level and hold
       changed, extracted core). The deck stepped to -3.9 dBm at every corner, which is above the
       input P1dB at ss_hot, and read the final level 40 ns after the step, so the underdamped
       small-step response never showed.
     - blocks loop_settling
     - The bench steps to 3 dB below each corner's own input P1dB and to the 7 dBm level, each held
       100 ns. The reference gates take VFB through a network equal to the sense gates' coupling, so
       the lift no longer feeds back into the sense input, with a low-pass on the gate bias and 130 fF
       sense and reference filters for the falling edge. Settling is 12.0 to 18.2 ns over the five
       corners (design notes, Loop settling at each corner's own levels).
     - Rows loop_settling and loop_overshoot at every corner, on the extracted core.
