# rudder-bias datasheet

A 2.44 GHz differential PA driver with adaptive feedback bias and start-up calibration, in SKY130,
1.8 V. All figures are from one whole `signoff run signoff/pa.toml` of 2026-12-21 (started 21:25
UTC) on the schematic netlists with estimated wire loads. None is from an extracted layout or from
the model, which are not built yet.

## Conditions

| Corner | Process | VDD | Temperature | Resistors and MIM |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.62 V | -20 C | high |
| ss_hot | ss | 1.62 V | 85 C | high |
| ff_cold | ff | 1.98 V | -20 C | low |

Rows use base code 31 and gain code 16 with the loop on, a 100 ohm differential source referenced to
ground, a 100 ohm differential load, and IREF of 10 uA at 27 C (PTAT), unless stated.

## Results by corner

| Row | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| Small-signal gain at -20 dBm (dB) | >= 12 | 13.30 | 12.96 | 14.20 | 14.59 |
| Compression at 6 dBm output (dB, negative is expansion) | <= 1 | -0.10 | -0.57 | 0.71 | 0.86 |
| Device stress at 0 dBm input (V) | <= 1.98 | 1.8001 | 1.6201 | 1.6201 | 1.9801 (open) |
| Least mu, 0.1 to 10 GHz | >= 1 | 1.05 | 1.04 | 1.04 | 1.064 |
| Loop settling, worst edge (ns) | <= 20 | 12.0 | 14.5 | 13.2 | 10.4 |
| Wake-up to 2% (ns) | <= 500 | 36.6 | 43.4 | 35.7 | 42.1 |
| Whole IP with loaded codes | 1 | 1 | 1 | 1 | 1 |

| Row at tt | Limit | Figure |
|---|---|---|
| Output P1dB, loop on (dBm) | >= 6 | 11.8 |
| Output P1dB, loop off, equal quiescent current (dBm) | | 6.65 |
| P1dB above loop off (dB) | >= 2 | 5.15 |
| PAE at P1dB (%, stretch) | >= 20 | 24.5 |
| Supply current at -20 dBm, codes 16 and 16 (mA) | <= 13 | 10.85 |
| Supply current at -20 dBm, loop on and off, codes 31 and 16 (mA) | | 11.87 and 11.83 |
| Gain after the two-step calibration (dB) | 11 to 13 | 12.19 |
| Codes found by the calibration (base, gain) | | 18, 11 |
| Search steps to CAL_DONE | <= 40 | 31 |

## Calibration set-up

The calibrate bench applies -12 dBm with a reference for 0 dBm output during the base search, then
-2 dBm with a reference for 10 dBm output during the gain search. -2 dBm is 3 dB below the input P1dB
at the reset codes with the loop on at tt (+1.0 dBm, from the p1db bench run at base code 16 with
`signoff sim`). The references are REFP - REFN = 0.298 V and 0.900 V about 1.0 V. The first comes
from the detector block bench, which trips at 0.236 V a side for 0.315 V. The second is scaled from
the block bench's trip at 0.560 V a side for 0.713 V, so it is an extrapolation to 0.707 V a side.
After CAL_DONE the bench drops the input to -20 dBm and measures the gain.

## Not yet characterised

The drawn and extracted core, the model (calibrated gain and expansion over corners and mismatch),
the controller's self-checking bench, reset test and flow, and the crossings of the corner ranges are
not run yet. They stand in `signoff/pending`.
