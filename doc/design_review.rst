Design review
=============

The plan was reviewed against the specification before any circuit was drawn. Each row below is a
fault that a reviewer could show with a worked case, the fix that went into the plan, and the test
or run that now covers it. Rows R1 to R11 come from the first review of the plan. Rows S1 and S2
come from a second reading of the plan and the specification. Where the covering part is not built
yet, the row says so and the part stands in ``signoff/pending``.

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
     - ``calibrate`` bench at tt (row calibration). The model's print of the gain at -12 dBm less the
       gain at -20 dBm at the found code comes with the model (pending).
   * - R2
     - A linear 0.8 to 8 mA base DAC stepped 0.42 to 0.75 dB near 12 dB, and the controller sampled the
       comparator on the edge that moved the code. The error sum reached 1.03 to 1.36 dB.
     - blocks cal_gain
     - Offset-binary base DAC spanning about 2.4:1 from a PTAT IREF, step 0.3 dB or less near 12 dB,
       a full step in the error budget, and a five-cycle search step (settle 3, strobe, sample).
     - Directed controller bench (``make rtl-test``) checks the five-cycle step and that the held
       code is the first one that reaches the reference. The step size at the found code comes with
       the model (pending).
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
     - ``p1db`` bench at tt (row p1db_extension). The model's print of lift against code comes with
       the model (pending).
   * - R6
     - With no RF the mirrored difference of sense and reference pairs is pure mismatch, enough to
       move the quiescent current and the gain by 0.6 to 2.5 dB when the loop turns on.
     - blocks cal_gain at 3 sigma
     - A one-way mirror after a dead-zone current of at least three sigma of the mismatch.
     - ``p1db`` bench prints quiescent current with the loop on and off. Mismatch samples of the
       sense pairs come with the model (pending).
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
     - Directed controller bench: LOAD and PD mid-step. The self-checking bench with LOAD and PD on
       every cycle of a step comes with the logic bench (pending).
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
     - ``gain`` bench at ss_hot and ff_cold. The model's per-stage AC gain comes with the model
       (pending).
   * - R11
     - A whole two-step search takes up to 64 steps, about 30 minutes of transient.
     - CI over time
     - The calibrate bench stops at CAL_DONE or after 40 steps, and the p1db bench has its own
       budget.
     - ``calibrate`` bench step bound, CI run time per bench in the signoff report.
   * - S1
     - The driver sat in moderate inversion with fixed gate bias, so at -12 dBm it expanded by about
       0.55 dB at tt and 0.9 dB at ff_cold. The calibrated gain could then land near 10.65 dB at
       ff_cold while the model, with AM-AM of the output stage only, still passed.
     - blocks calibration at ff_cold
     - The 0.2 dB limit between -12 and -20 dBm applies to driver and output stage together. The
       driver runs at gm/ID near 11 with a 325 ohm generic-poly load, and the base DAC's offset is 16
       units. The model must carry the driver's and the output stage's AM-AM at the found code.
     - Block chain bench (``benches/blocks/path_chain.sp``) at the 12 dB code of each corner: driver
       and output stage together change gain by 0.24 to 0.34 dB, mostly in the output stage, so the
       case is still open and stands in ``signoff/pending``. The model's term comes with the model.
   * - S2
     - PD falls and CAL_START follows a cycle later. The search strobes while the path is still
       waking, reads "not reached" and steps the base code about 2 dB high, then holds it.
     - wrong code held
     - The controller waits 50 cycles (500 ns) after PD falls or reset is released before the first
       search step, and remembers a CAL_START that arrives during the wait. The driver and detector
       must wake within that time.
     - Directed controller bench (CAL_START one cycle after PD falls). The ``wake`` bench covers the
       output stage. The logic bench case comes with the logic bench (pending).
