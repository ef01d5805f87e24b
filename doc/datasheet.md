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
Unless a row says otherwise, the figures are from the whole sign-off run that `.ci/run` made on a
fresh clone of commit RUNCOMMIT (RUNDATE).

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

The second reference lies on the line through the two trip references in log terms (0.298 V for 0
dBm and 0.900 V for 10 dBm out), which the trip rows hold to 0.6 dB at every corner with three-sigma
offsets.

CALIBRATION

## Results by corner

RESULTS

## Controller

CONTROLLER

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

OPEN
