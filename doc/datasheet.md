# rudder-bias datasheet

A 2.44 GHz differential PA driver with adaptive feedback bias and start-up calibration, in SKY130,
1.8 V. All figures are from the whole sign-off run that `.ci/run` made on a fresh clone of commit
53329fa (2026-12-22). In every bench of `signoff/pa.toml` the core (pa_core) is its Magic extraction
from the drawn layout, and the other blocks are schematics with estimated wire loads. The trip bench
runs the detector and comparator schematics alone. No figure is from the model, which is not built
yet.

## Conditions

| Corner | Process | VDD | Temperature | Resistors and MIM |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.62 V | -20 C | high |
| ss_cold_lowrc | ss | 1.62 V | -20 C | low |
| ss_hot | ss | 1.62 V | 85 C | high |
| ff_cold | ff | 1.98 V | -20 C | low |

Rows use base code 31 and gain code 16 with the loop on, a 100 ohm differential source referenced to
ground, a 100 ohm differential load, and IREF of 10 uA at 27 C (PTAT), unless stated. The
compression_hot row runs ff_cold at 85 C and 1.62 V.

## Results by corner

The table is written by `scripts/corner_table.py` from the run's `spec/values.csv`, with the row
names of `signoff/pa.toml`. A mismatch row gives its mean less and plus three sigma over 30 samples.
Negative compression is gain expansion.

| Row | tt | ss_cold | ss_cold_lowrc | ss_hot | ff_cold |
|---|---|---|---|---|---|
| gain | 13.56 | 13.94 | 13.23 | 14.93 | 13.93 |
| compression | -0.9216 | -1.223 | -0.9601 | 0.1392 | 0.09225 |
| p1db | 12.89 |  |  |  |  |
| p1db_extension | 1.102 |  |  |  |  |
| pae | 25.3 |  |  |  |  |
| supply_current | 10.552 |  |  |  |  |
| stress | 1.8003 | 1.6203 | 1.6203 | 1.6364 | 1.9802 |
| stability | 1.005 | 1.004 | 1.006 | 1.004 | 1.006 |
| loop_settling | 14.88 | 19.8 | 15.7 | 17.34 | 12.83 |
| wakeup | 72.97 | 102.4 | 90.52 | 69.38 | 75.87 |
| function | 1 | 1 | 1 | 1 | 1 |
| calibration | 12.57 |  |  |  |  |
| stability_common | 1.21 | 1.21 | 1.21 | 1.21 | 1.21 |
| loop_overshoot | 1.111 | 0.005976 | 0.1229 | 0.4253 | 2 |
| stress_top |  |  |  |  | 1.9803 |
| full_scale_gain | 13.56 | 13.94 | 13.23 | 14.93 | 13.93 |
| calibration_range | 16 | 13 | 18 | 5 | 15 |
| calibration_step | 0.1335 | 0.1484 | 0.118 | 0.2133 | 0.1582 |
| base_monotonic | 0.07269 | 0.07189 | 0.0712 | 0.05365 | 0.08733 |
| compression_hot |  |  |  |  | 0.4024 |
| trip_first | -0.06779 to 0.3165 | 0.04764 to 0.3802 |  | -0.2254 to 0.2699 | 0.06091 to 0.4098 |
| trip_second | 9.84 to 9.968 | 9.774 to 9.915 |  | 10.17 to 10.34 | 9.794 to 9.923 |
| comparator_offset | -5.019 to 4.696 | -3.994 to 4.398 |  | -3.86 to 4.204 | -5.306 to 5.269 |
| detector_slope | 50.47 to 51.74 | 61.87 to 65.32 |  | 42.38 to 46.02 | 48.74 to 51.9 |
| loop_vfb_step | -0.2097 to 0.3174 | -0.1079 to 0.1266 | -0.09906 to 0.1162 | -0.1129 to 0.1641 | -0.36 to 0.567 |
| loop_iq_step | -0.2509 to 0.3786 | -0.1555 to 0.1823 | -0.1426 to 0.1671 | -0.121 to 0.1755 | -0.5313 to 0.8322 |
| loop_gain_step | -0.01366 to 0.02052 | -0.008848 to 0.01036 | -0.008541 to 0.009997 | -0.006439 to 0.009294 | -0.02595 to 0.04031 |
| replica_ratio | -13.41 to 37.93 | -28.23 to 27.62 | -27.21 to 27.06 | -20.4 to 22.74 | 14.25 to 93.77 |
| base_step_min | 0.06996 to 0.1912 |  | 0.04711 to 0.1882 |  | 0.08902 to 0.2131 |
| base_step_max | 0.0769 to 0.2456 |  | 0.03681 to 0.2531 |  | 0.08731 to 0.287 |

calibration_range is the first base code at 12 dB, and calibration_step the step into it.

| Row at tt | Limit | Figure |
|---|---|---|
| Output P1dB, loop on (dBm) | >= 6 | 12.89 |
| Output P1dB, loop off, equal quiescent current (dBm) | | 11.78 |
| P1dB above loop off (dB) | >= 2 | 1.10 (open) |
| PAE at P1dB (%, stretch) | >= 20 | 25.3 |
| Supply current at -20 dBm, codes 16 and 16 (mA) | <= 13 | 10.55 |
| Supply current at -20 dBm, loop on and off, codes 31 and 16 (mA) | | 11.46 and 11.43 |
| Gain after the two-step calibration (dB) | 11 to 13 | 12.57 |
| Codes found by the calibration (base, gain) | | 18, 0 |
| Search steps to CAL_DONE | <= 40 | 20 |

| Drawn core (`signoff/pa_core.toml`) | Limit | Figure |
|---|---|---|
| DRC, KLayout and Magic | no error | passed |
| LVS | match | passed |
| Output pair over IQ, tt / ss_cold / ff_cold | 22.5 to 27.5 | 27.3 / 24.1 / 37.3 (open) |
| Planted layout fault (one sense half on the wrong side) | caught | caught by LVS |

## Calibration set-up

The calibrate bench applies -12 dBm with a reference for 0 dBm output during the base search, then
-2.45 dBm with a reference for 9.55 dBm output during the gain search. -2.45 dBm is 3 dB below the
input P1dB at the reset codes with the loop on at tt (+0.55 dBm, from the p1db bench at base code 16
on the schematic core before the layout). The references are REFP - REFN = 0.298 V and 0.858 V about
1.0 V, from the detector block bench at tt. After CAL_DONE the bench drops the input to -20 dBm and
measures the gain. In this run the gain search stopped at code 0, so the second reference was already
reached with no loop action; the second level is set from the typical circuit only, and setting it
from the circuit at hand comes with the model.

## Not yet characterised

The model (calibrated gain and expansion over corners and mismatch), the controller's self-checking
bench, reset test and flow are not built yet. The loop-on gain expands by about 1.1 dB near 9.5 dBm
output at gain code 16 (p1db bench, tt), which bears on the model's expansion row. The corner
crossings outside CI are recorded in `doc/design_notes.md`.
