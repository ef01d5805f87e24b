# rudder-bias datasheet

rudder-bias is a 2.44 GHz differential PA driver for the 802.11n radio of an SoC in SKY130. It runs
from 1.62 to 1.98 V, drives 100 ohm differential, and holds off compression with adaptive feedback
bias: nfet_01v8_lvt sense devices rectify the output stage's gate swing and lift its gate bias as the
drive grows. An envelope detector and a StrongARM comparator tell the controller when the output has
reached a reference, and the controller sets the driver's bias (base code) and the loop's strength
(gain code) through two 5-bit current DACs at start-up. The codes are held through power-down.

Every figure below names its source. "Extracted core" means a whole-IP bench in which pa_core is
its Magic extraction from the drawn layout and the other blocks are schematics with estimated wire
loads. "Schematic" means a block bench on schematics. "Model" means the Python model of `model/`,
whose parameters come from block simulations of the same netlists at the same corner and sample.
Unless a row says otherwise, the figures are from the whole sign-off run (`make build`, then
`signoff run` of each configuration in `signoff/`) on a fresh clone of commit 7dbae09 with an empty
HOME (2026-12-23, 25.6 minutes on 8 cores).

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VDDPA | supply | output transformer centre tap, tied to VDD on chip |
| RFIN_P, RFIN_N | input | RF input, 100 ohm differential, AC-coupled inside |
| RFOUT_P, RFOUT_N | output | RF output into 100 ohm differential |
| IREF | input | PTAT bias current, 10 uA at 27 C, sunk by the IP |
| REFP, REFN | input | detector reference, DC, about 1.0 V common mode |
| PD | input | power-down, active high |
| BASE0..4, GAIN0..4, LOOP_EN | input | codes in force, from the controller |
| CMP_CLK | input | comparator strobe, from the controller |
| CMP, CMPB | output | comparator decision, to the controller |

The controller (`rtl/pa_ctrl.sv`, 100 MHz) has these ports.

| Port | Direction | Description |
|---|---|---|
| CLK, RST_N | input | clock and asynchronous reset, active low |
| PD | input | power-down; aborts a search and restores the codes from before it |
| CAL_START | input | starts the two-step search, remembered during the 500 ns wake wait |
| LOAD, BASE_IN[4:0], GAIN_IN[4:0], LOOP_IN | input | direct load of the codes; aborts a search |
| CMP | input | comparator decision |
| BASE_CODE[4:0], GAIN_CODE[4:0], LOOP_EN | output | codes in force; reset to 16, 16 and on |
| CMP_CLK | output | comparator strobe, held low while PD is high |
| CAL_LEVEL | output | asks the bench or system for the second input level and reference |
| CAL_DONE, CAL_FAIL | output | search finished; a step passed code 31 |

## Operating conditions

| Corner | Process | VDD | Temperature | Resistors and MIM |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.62 V | -20 C | high |
| ss_cold_lowrc | ss | 1.62 V | -20 C | low |
| ss_hot | ss | 1.62 V | 85 C | high |
| ff_cold | ff | 1.98 V | -20 C | low |

Rows use base code 31 and gain code 16 with the loop on, a 100 ohm differential source referenced
to ground, a 100 ohm differential load, and IREF of 10 uA at 27 C (PTAT), unless the row says
otherwise. The compression_hot row runs ff_cold at 85 C and 1.62 V. Mismatch rows use fixed seeds
(30 samples for the block benches, 12 for the model).

## Calibration

The search runs at 100 MHz, five cycles a step (three to settle, a strobe and a sample), with 12 more
settling cycles before the first strobe of each level.

1. Loop off and gain code 0, -12 dBm in, reference 0.298 V (0 dBm out): the base code steps up
   from 0 until the comparator says the output has reached the reference.
2. Loop on, an input 3 dB below the input P1dB of the uncalibrated circuit (codes 16 and 16, loop
   on), and the reference for 12 dB of gain at that input: the gain code steps up from 0 until the
   output reaches it.
3. CAL_DONE rises two cycles after the last sample. A step that passes code 31 holds 31 and raises
   CAL_FAIL.

The search sets the gain at the temperature and supply where it runs. With the codes held, the gain
follows both, so the search must be run again after the temperature or the supply has moved.

The second reference lies on the line through the two trip references in log terms (0.298 V for 0
dBm and 0.900 V for 10 dBm out), which the trip rows hold to 0.6 dB at every corner with three-sigma
offsets.

On transistors (row calibration, calibrate bench at tt, extracted core) the search found base code 16
and gain code 0 in 18 steps, raised CAL_DONE 1324 ns into the run and left 12.34 dB of small-signal
gain. The bench clocks the controller's first 48 wake cycles at 400 MHz, since the IP starts from its
operating point, and the search at 100 MHz. Its level sweep put the input
P1dB of the uncalibrated circuit at 2.04 dBm, so the second level was -0.96 dBm with a reference of
1.010 V. Outside CI (`make calibrate`, recorded in `doc/design_notes.md`) the same search gave
12.01 dB at ss_hot (codes 5 and 5) and 12.34 dB at ss_cold_lowrc (codes 19 and 0).

The model (bench `model`) runs the same search on block tables of each corner and mismatch
sample. Its nominal runs:

| Corner | Codes found (base, gain) | Gain after calibration | Expansion | Step into the base code | -12 dBm less -20 dBm | Input P1dB, uncalibrated | Input P1dB, calibrated | Against the whole path |
|---|---|---|---|---|---|---|---|---|
| tt | 15, 20 | 12.03 dB | 0.85 dB | 0.14 dB | -0.15 dB | 1.56 dBm | 1.87 dBm | 0.07 dB |
| ss_cold | 14, 8 | 12.35 dB | 0.54 dB | 0.14 dB | -0.08 dB | -1.33 dBm | -1.43 dBm | 0.11 dB |
| ss_cold_lowrc | 21, 11 | 12.47 dB | 0.50 dB | 0.10 dB | -0.10 dB | -0.32 dBm | -1.26 dBm | 0.10 dB |
| ss_hot | 4, 31 (CAL_FAIL) | 12.07 dB | -0.04 dB | 0.25 dB | -0.28 dB | -4.95 dBm | -4.16 dBm | 0.15 dB |
| ff_cold | 18, 20 | 12.58 dB | -0.01 dB | 0.14 dB | -0.31 dB | 2.78 dBm | 2.66 dBm | 0.07 dB |

Over 12 mismatch samples (detector, comparator and sense-pair offsets before trim), the calibrated
gain spans, as mean less and plus three sigma, 11.57 to 12.59 dB at tt, 11.60 to 12.90 dB at
ss_cold, 11.72 to 12.56 dB at ss_hot and 12.03 to 13.16 dB at ff_cold, so the top of the ff_cold
spread passes 13 dB (open). The expansion reaches 1.88 dB at tt and 2.25 dB at ss_cold against 1 dB
(open). Both figures move by a few tenths of a dB from one draw of 12 samples to the next (design
notes, Loop settling at each corner's own levels). The model's search raised CAL_FAIL in 5 of 12
samples at tt, none at ss_cold, 12 at ss_hot and 4 at ff_cold.

The model's base codes land within two codes of the transistors' and its calibrated gain within
0.35 dB, but its second step does not agree with them. It reads about 0.4 dB more compression at the
second level than a whole-path transient does, so it raises the gain code well past the codes that
the transistors stop at (0 at tt and ss_cold_lowrc, 5 at ss_hot), and at ss_hot the loop's lift at
that level is too small to help. The expansion row and that disagreement are open
(`signoff/pending`). The calibrated input P1dB is taken with the loop on at the codes found, beside
the uncalibrated one at codes 16 and 16. Where the search ends at a low gain code (ss_cold and
ss_cold_lowrc) the calibrated circuit compresses earlier than the uncalibrated one. A model run
takes at most 0.8 minutes a sample in this run.

## Results by corner

The table is written by `scripts/corner_table.py` from the run's `spec/values.csv`, with the row
names of `signoff/pa.toml` and `signoff/pa.limits.toml`. A mismatch row gives its mean less and plus
three sigma. Negative compression is gain expansion. The limits are in `signoff/pa.limits.toml` and
in the README's table.

| Row | Unit | Source | tt | ss_cold | ss_cold_lowrc | ss_hot | ff_cold |
|---|---|---|---|---|---|---|---|
| gain | dB | extracted core | 13.55 | 13.93 | 13.22 | 14.92 | 13.92 |
| compression | dB | extracted core | -0.8731 | -1.204 | -0.9307 | 0.1827 | 0.1378 |
| p1db | dBm | extracted core | 12.88 |  |  |  |  |
| p1db_extension | dB | extracted core | 1.095 |  |  |  |  |
| pae | % | extracted core | 25.28 |  |  |  |  |
| supply_current | mA | extracted core | 10.551 |  |  |  |  |
| stress | V | extracted core | 1.8002 | 1.6202 | 1.6202 | 1.6359 | 1.9802 |
| stability |  | extracted core | 1.005 | 1.004 | 1.006 | 1.004 | 1.006 |
| loop_settling | ns | extracted core | 15.7 | 17.75 | 16.52 | 18.16 | 16.11 |
| wakeup | ns | extracted core | 94.93 | 132.4 | 117.3 | 63.25 | 99.62 |
| function |  | extracted core | 1 | 1 | 1 | 1 | 1 |
| calibration | dB | extracted core | 12.34 |  |  |  |  |
| model_gain | dB | model | 0.0744 | 0.1056 | 0.0994 | 0.1476 | 0.0713 |
| cal_gain | dB | model | 11.57 to 12.59 | 11.6 to 12.9 |  | 11.72 to 12.56 | 12.03 to 13.16 |
| cal_expansion | dB | model | -0.379 to 1.882 | -0.8719 to 2.249 |  | -0.1224 to 0.07066 | -0.4071 to 0.5412 |
| logic_bench |  | RTL (Icarus) | 0 |  |  |  |  |
| logic_reset |  | RTL (Icarus) | 0 |  |  |  |  |
| flow_violations |  | stock flow | 0 |  |  |  |  |
| flow_setup | ns | stock flow | 3.651 |  |  |  |  |
| flow_hold | ns | stock flow | 0.1529 |  |  |  |  |
| stability_common |  | extracted core | 1.21 | 1.21 | 1.21 | 1.21 | 1.21 |
| loop_overshoot | % | extracted core | 0.5635 | 0.05012 | 0.119 | 1.91 | 0.2635 |
| stress_top | V | extracted core |  |  |  |  | 1.9802 |
| full_scale_gain | dB | extracted core | 13.52 | 13.89 | 13.2 | 14.89 | 13.9 |
| calibration_range |  | extracted core | 16 | 13 | 18 | 5 | 15 |
| calibration_step | dB | extracted core | 0.1336 | 0.1485 | 0.118 | 0.2134 | 0.1583 |
| base_monotonic | dB | extracted core | 0.07273 | 0.07191 | 0.07124 | 0.05371 | 0.0874 |
| compression_hot | dB | extracted core |  |  |  |  | 0.4537 |
| trip_first | dBm | schematic | -0.06779 to 0.3165 | 0.04764 to 0.3802 |  | -0.2254 to 0.2699 | 0.06091 to 0.4098 |
| trip_second | dBm | schematic | 9.84 to 9.968 | 9.774 to 9.915 |  | 10.17 to 10.34 | 9.794 to 9.923 |
| comparator_offset | mV | schematic | -5.019 to 4.696 | -3.994 to 4.398 |  | -3.86 to 4.204 | -5.306 to 5.269 |
| detector_slope | mV/dB | schematic | 50.47 to 51.74 | 61.87 to 65.32 |  | 42.38 to 46.02 | 48.74 to 51.9 |
| loop_vfb_step | mV | extracted core | -0.1762 to 0.2558 | -0.08595 to 0.09232 | -0.07883 to 0.08465 | -0.09211 to 0.1275 | -0.301 to 0.4587 |
| loop_iq_step | % | extracted core | -0.2087 to 0.3036 | -0.1223 to 0.1315 | -0.112 to 0.1203 | -0.09793 to 0.1359 | -0.4367 to 0.6673 |
| loop_gain_step | dB | extracted core | -0.01117 to 0.01631 | -0.00682 to 0.007334 | -0.006569 to 0.007063 | -0.005119 to 0.007129 | -0.02067 to 0.03177 |
| replica_ratio | % | extracted core | -6.104 to 24.11 | -19.97 to 12.64 | -19.12 to 12.73 | -14.03 to 11.1 | 25.55 to 72.52 |
| base_step_min | dB | extracted core | 0.07766 to 0.1715 |  | 0.05555 to 0.1655 |  | 0.08499 to 0.2077 |
| base_step_max | dB | extracted core | 0.08158 to 0.2251 |  | 0.05374 to 0.2194 |  | 0.09308 to 0.2677 |

calibration_range is the first base code at 12 dB on the code sweep, and calibration_step the step
into it. At tt the p1db bench also gives 11.79 dBm of output P1dB with the loop off at equal
quiescent current (11.46 and 11.43 mA). At +3 dBm input and ff_cold the worst RF-path device is an
output cascode at 1.880 V (Vds), then the detector's reference pair at 1.696 V and the driver at
1.685 V (stress_top run, read per block with `measure.cli stress --under`). The stress_top row is
set by the bias block's power-down inverter (1.9802 V); at 0 dBm the comparator's precharge pfet
reads the same 1.9802 V.

| Drawn core (`signoff/pa_core.toml`, same run) | Limit | Figure |
|---|---|---|
| DRC, KLayout and Magic | no error | passed |
| LVS | match | passed |
| Output pair over IQ, tt / ss_cold / ff_cold | 22.5 to 27.5 | 27.3 / 24.1 / 37.3 (open) |
| Planted layout fault (one sense half on the wrong side) | caught | caught by LVS |

## Controller

| Check (same run) | Limit | Figure |
|---|---|---|
| Self-checking bench around a model of path, detector and comparator (101,720 checks) | no failure | 0 failures |
| Unknown output bits after reset, with and without a clock during reset | none | 0 |
| Stock OpenROAD flow, sky130hd, 100 MHz: routing and antenna violations | none | 0 |
| Worst setup slack, slow and fast corners, 5% derate | >= 0 | 3.65 ns |
| Worst hold slack, slow and fast corners, 5% derate | >= 0 | 0.153 ns |

The flow's per-corner timing uses its one nominal parasitic extraction, and its fast Liberty
corner is 1.95 V, below the IP's 1.98 V. Two planted faults of the run were caught: the output
transformer's secondary taps swapped (gain row) and the comparator sampled on the strobe cycle (logic
bench). The third, the detector's reference pair at L = 2 um against 3 um, is caught by the cal_gain
row, which misses at ff_cold without it in this run, so it could not be judged (`signoff/pending`).

## Plots

![Gain against output power, loop on and off, tt](p1db_tt.png)

![Calibrated gain over the mismatch samples](cal_gain_samples.png)

![Wake-up of the output stage, tt](wake_tt.png)

![Loop settling, VFB raw and averaged over each carrier period, tt](settle_tt.png)

![The drawn core, pa_core](pa_core_layout.png)

The plots are made by `make plots RUN=build/signoff/pa` from the named run's files
(`scripts/plot_p1db.py`, `scripts/plot_samples.py`, `scripts/plot_wake.py`, `scripts/plot_settle.py`
and `scripts/plot_layout.py`), and each title names its source folder.

## Open items

Everything that is not met stands in `signoff/pending`, the list that CI prints, with its reason:
the two stress rows at ff_cold (1.9802 V, devices across the rails), the P1dB extension with the
drawn core (1.095 dB; 2.98 dB with the schematic core, p1db bench with `--schematic` on acb3bf7), the replica ratio and the core's output-pair
ratio (the replica's Vds, design review T5), the model's calibrated gain at ff_cold and its
calibrated expansion, the planted detector fault that the calibrated-gain row cannot judge while it
misses, and four design-review cases (gain flatness at the found code, VFB ripple, driver linearity
at the second level, and the model's second step). The base-step rows are met in this run, but at
other seeds a draw at ss_cold_lowrc reaches less than 12 dB at base code 31 (design notes). A
symmetric floorplan, a level-shifted replica and a model driver on the interstage two-port were each
built and measured, and each broke a row that is met today. They are recorded in
`doc/design_notes.md` and in rows V2 to V4 of the design review. The corner crossings outside CI are
recorded in `doc/design_notes.md`; they predate the retuned path and the drawn core and were not run
again.
