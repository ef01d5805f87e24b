# rudder-bias

rudder-bias is a 2.44 GHz differential PA driver for the 802.11n radio of an SoC in SKY130. From a
1.8 V supply it drives 100 ohm differential, and it holds off compression with adaptive feedback
bias: small nfet_01v8_lvt devices rectify the output stage's gate swing and lift the stage's gate
bias as the drive grows. An envelope detector, a StrongARM comparator, two 5-bit current DACs and a
SystemVerilog controller calibrate the gain and the loop strength at start-up, and hold the codes
through power-down.

## Block diagram

```
                 IREF (PTAT)        PD
                     |               |
                  pa_bias -----------+----> pa_idac5 (base) ---- IBASE ----> driver bias
                     |                +---> pa_idac5 (gain) ---- IGAIN ----> loop transconductor tail
                     |                                                             VDDPA
                     v                                                               |
RFIN_P/N --> pa_drv ===> interstage ===> pa_core: output pair + cascodes ===> output ===> RFOUT_P/N
            (VCT regulator)  pa_xfmr      + adaptive bias loop (VFB)        pa_xfmr        |
                                                                                          |
                             REFP/REFN ---> pa_det <--------------------------------------+
                                              |
                                           pa_cmp ---- CMP ----> pa_ctrl (SystemVerilog)
                                              ^                      |
                                              +------ CMP_CLK -------+--> BASE_CODE to the base DAC
                                                                     +--> GAIN_CODE to the gain DAC
                                                                     +--> LOOP_EN to pa_core
                                                                     +--> CAL_LEVEL, CAL_DONE, CAL_FAIL
```

## Results

Every figure below comes from the whole sign-off run on a fresh clone of commit 7dbae09 with an
empty HOME (2026-12-23, `make build`, `signoff run signoff/pa.toml` and `signoff run
signoff/pa_core.toml`, 25.6 minutes on 8 cores). The Source column says where each figure comes from. "Extracted core" is a
whole-IP bench in which pa_core is its Magic extraction from the drawn layout and the other blocks
are schematics with estimated wire loads. "Schematic" is the detector and comparator alone.
"Model" is the Python model in `model/`, which simulates the same netlists block by block at each
corner and mismatch sample. `doc/datasheet.md` has every row at every corner.

| Row | Limit | Figure | Worst corner | Source | Status |
|---|---|---|---|---|---|
| Small-signal gain at -20 dBm | >= 12 dB | 13.22 dB | ss_cold_lowrc | extracted core | met |
| Compression at 6 dBm output | <= 1 dB | 0.18 dB | ss_hot | extracted core | met |
| Output P1dB, loop on | >= 6 dBm | 12.88 dBm | tt | extracted core | met |
| P1dB above loop off | >= 2 dB | 1.095 dB | tt | extracted core | open (2.98 dB with the schematic core: p1db bench with `--schematic`, tt, run of acb3bf7, whose schematic is unchanged since) |
| PAE at P1dB (stretch) | >= 20 % | 25.3 % | tt | extracted core | met |
| Supply current, mid codes | <= 13 mA | 10.55 mA | tt | extracted core | met |
| Device stress at 0 dBm input | <= 1.98 V | 1.9802 V | ff_cold | extracted core | open |
| Stability, least mu 0.1 to 40 GHz | >= 1 | 1.004 | ss_cold | extracted core | met |
| Loop settling, worst edge, steps to 3 dB below each corner's P1dB and to the 7 dBm level | <= 20 ns | 18.16 ns | ss_hot | extracted core | met |
| Wake-up to 2% | <= 500 ns | 132 ns | ss_cold | extracted core | met |
| Whole IP with loaded codes | 1 | 1 | all five | extracted core | met |
| Gain after the two-step search on transistors | 11 to 13 dB | 12.34 dB | tt | extracted core | met |
| Model gain against the whole path | <= 0.5 dB | 0.15 dB | ss_hot | model and extracted core | met |
| Calibrated gain, 3 sigma of 12 samples | 11 to 13 dB | 11.57 to 13.16 dB | tt, ff_cold | model | open |
| Calibrated expansion, 3 sigma of 12 samples | <= 1 dB | 2.25 dB | ss_cold | model | open |
| Controller's self-checking bench | 0 failures | 0 of 101,720 checks | | RTL, Icarus | met |
| Unknown outputs after reset | 0 | 0 | | RTL, Icarus | met |
| Stock flow: violations, setup and hold slack | 0, >= 0, >= 0 | 0, 3.65 ns, 0.153 ns | slow, fast | OpenROAD, sky130hd | met |

Project rows of the same run:

| Row | Limit | Figure | Worst corner | Source | Status |
|---|---|---|---|---|---|
| Even-mode mu, 0.1 to 40 GHz | >= 1 | 1.21 | all five | extracted core | met |
| Overshoot of the averaged VFB step | <= 10 % | 1.9 % | ss_hot | extracted core | met |
| Device stress at +3 dBm input | <= 1.98 V | 1.9802 V | ff_cold | extracted core | open (RF path 1.880 V, output cascode Vds) |
| Compression at 85 C and 1.62 V | <= 1 dB | 0.45 dB | ff_cold | extracted core | met |
| Full-scale gain margin | >= 13 dB | 13.20 dB | ss_cold_lowrc | extracted core | met |
| First base code at 12 dB, and the step into it | 1 to 31, <= 0.3 dB | codes 5 to 18, 0.21 dB | ss_hot | extracted core | met |
| Detector and comparator trip, first reference, 3 sigma | 0 +- 0.6 dBm | 0.41 dBm | ff_cold | schematic | met |
| Trip, second reference, 3 sigma | 10 +- 0.6 dBm | 10.34 dBm | ss_hot | schematic | met |
| Comparator offset, 3 sigma | +-10 mV | 5.3 mV | ff_cold | schematic | met |
| Detector slope at the first trip, 3 sigma | >= 40 mV/dB | 42.4 mV/dB | ss_hot | schematic | met |
| Loop on against off with no RF, 3 sigma | 0.7 mV, 1 %, 0.05 dB | 0.46 mV, 0.67 %, 0.032 dB | ff_cold | extracted core | met |
| Output stage against 25 times IQ, 3 sigma | +-20 % | +72.5 % | ff_cold | extracted core | open |
| Base step about the 12 dB code, 3 sigma | 0 to 0.3 dB | 0.054 to 0.268 dB | ss_cold_lowrc, ff_cold | extracted core | met with this draw (other seeds miss, design notes) |
| Core alone: output pair over IQ (`pa_core.toml`) | 22.5 to 27.5 | 37.3 | ff_cold | extracted core | open |

The drawn core passes DRC (KLayout and Magic), LVS and extraction, and three of the four planted
faults are caught: the layout's sense half on the wrong side (LVS), the output transformer's
secondary taps swapped (gain row) and the comparator sampled on the strobe cycle (logic bench). The
fourth, the detector's reference pair drawn shorter than its RF pair, is caught by the model's
calibrated gain, which misses at ff_cold without it in this run, so it could not be judged.
Everything that is open stands in `signoff/pending` with its reason, and `doc/design_notes.md`
records the attempts. The two stress rows miss by 0.2 mV on devices that sit across the 1.98 V
rails at ff_cold. The
P1dB extension is met with the schematic core and lost with the drawn one, whose gate wiring lifts
the loop-off P1dB. The model agrees with the transistors on small-signal gain and on the base code
that calibration finds, but its second step raises the gain code well past where the transistors
stop, which gives the expansion it reports. Its calibrated gain at ff_cold has a sigma of about
0.19 dB on 12.6 dB, and a 12-sample three sigma there lands above or below 13 dB with the draw
(13.12 to 13.25 dB at two other seeds, with this core and the one before the loop repair); the
base-step rows likewise pass with this draw and miss at other seeds. signoff's row lines say "on the schematic" for every
bench, although pa_core is simulated from its extraction in each of them.

Three changes were built and measured but did not land, because each broke a row that the design
meets today. They are recorded in `doc/design_notes.md` and in rows V2 to V4 of
`doc/design_review.rst`:
- a mirror-symmetric floorplan of the core, which made every GP, GN, DP and DN coupling equal its
  mirror image (P1dB extension 1.43 dB) but raised the gain enough that ss_hot ran out of base
  codes;
- a level-shifted replica, which met the replica rows on the schematic but exposed a full-scale gain
  spread of 13.5 to 16.6 dB over the corners;
- a model driver loaded by the interstage two-port, which brought the model's AM-AM shape within
  0.05 dB of the whole path at tt and ss_hot but raised its calibrated gain at ff_cold above 13 dB.

## CI time

Wall time of each bench at its slowest corner or sample, and of the whole run, from the same run
(`make times`, `scripts/bench_times.py`). A bench's time runs from the creation of its log to its
last write. One other simulation, a single-thread P1dB bench, ran on the machine in the first
minutes of the run, and no bench took more than 10 minutes.

| Bench | Slowest run | Minutes | Runs | Minutes of all runs |
|---|---|---|---|---|
| logic (faults/comparator_read_on_strobe) | tt | 0.0 | 1 | 0.0 |
| model (faults/detector_reference_pair_length) | ss_cold_sample_10 | 0.8 | 48 | 18.7 |
| gain (faults/output_secondary_taps_swapped) | ss_cold_lowrc | 0.3 | 5 | 1.3 |
| base_step | ss_cold_lowrc_sample_7 | 0.2 | 90 | 12.3 |
| calibrate | tt | 8.2 | 1 | 8.2 |
| compress | ss_cold | 0.6 | 6 | 3.6 |
| flow | tt | 2.3 | 1 | 2.3 |
| function | ss_cold | 2.2 | 5 | 9.5 |
| gain | ss_hot | 0.4 | 5 | 1.8 |
| gain_codes | ss_cold | 3.1 | 5 | 14.9 |
| idd | tt | 0.4 | 1 | 0.4 |
| logic | tt | 0.0 | 1 | 0.0 |
| model | tt_sample_3 | 0.7 | 53 | 18.5 |
| p1db | tt | 3.7 | 1 | 3.7 |
| quiescent | ss_cold_sample_29 | 0.2 | 150 | 12.4 |
| reset | tt | 0.0 | 1 | 0.0 |
| settle | ss_cold | 5.7 | 5 | 27.7 |
| stability | ss_cold_lowrc | 0.1 | 5 | 0.3 |
| stability_cm | ss_cold_lowrc | 0.1 | 5 | 0.3 |
| stress | tt | 0.6 | 5 | 2.6 |
| stress_top | ff_cold | 0.4 | 1 | 0.4 |
| trip | ff_cold_sample_21 | 0.1 | 120 | 10.2 |
| wake | ff_cold | 0.1 | 5 | 0.6 |
| core_iq (`pa_core.toml`) | ff_cold | 0.0 | 3 | 0.1 |

The sign-off of `pa.toml` took 25.2 minutes and that of `pa_core.toml` 0.2 minutes; with the build,
the run took 25.6 minutes. A name in brackets is the rerun of a planted fault.


![The drawn core, pa_core](doc/pa_core_layout.png)

The layout plot is made by `scripts/plot_layout.py` (`make plot`) from the GDS that `make build`
writes. The core is 140 x 134 um (18,708 um2).

![Gain against output power, loop on and off](doc/p1db_tt.png)

The gain plot is made by `scripts/plot_p1db.py` from the p1db bench's files of the same run (tt,
extracted core).

![Calibrated gain over the mismatch samples](doc/cal_gain_samples.png)

The calibrated gain of the model over its 12 mismatch samples at each corner, made by
`scripts/plot_samples.py` from the same run (`make plots RUN=build/signoff/pa`).

## Using it

The project needs these tools on the machine: ngspice 45 with XSPICE d_cosim and its Icarus shim
(`ivlng.vpi`), Icarus Verilog, Yosys, Magic and Netgen with the SKY130 PDK (sky130A under
`$PDK_ROOT`), KLayout, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with NumPy,
pytest, gdstk and matplotlib, and `signoff`, the project's sign-off tool. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN`
means that every failure is on the open list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make build` | gm/ID tables, the controller image for d_cosim and the drawn core (`build/layout/pa_core.gds`) |
| `make test` | pytest tests of the measurement library, the model and the plots, and the controller's directed Icarus bench |
| `make logic`, `make reset` | the controller's self-checking bench and its reset test in Icarus |
| `make flow` | the kit's stock OpenROAD flow on the controller (sky130hd, 100 MHz, slow and fast corners, 5% derate) |
| `signoff sim signoff/pa.toml model --corner ss_hot` | the model at one corner, with its 12 mismatch samples |
| `make calibrate CORNER=ss_hot` | the two-step search on transistors at one corner, outside CI, with room for 64 steps |
| `make function` | the whole IP on transistors at tt with the controller holding loaded codes |
| `signoff sim signoff/pa.toml gain --corner ss_cold` | any bench at any corner, on the extracted core |
| `make mismatch CORNER=ff_cold` | the mismatch rows, 30 samples at one corner |
| `make crossings` | each block's shortest bench at the corner crossings, outside CI (`build/crossings.md`) |
| `make plots RUN=build/signoff/pa` | the datasheet's plots from a whole run's files |
| `make times` | each bench's wall time at its slowest corner in the last whole run |
| `signoff run signoff/pa_core.toml` | the drawn core alone: DRC, LVS, extraction, its row and its layout fault |

CI (`.ci/run`) installs the Python packages, builds everything from source, runs `make test`, then
`signoff run` on each configuration in `signoff/`, and prints `signoff/pending`.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VDDPA | supply | output transformer centre tap, tied to VDD on chip; separate so the benches can read the output-stage current |
| RFIN_P, RFIN_N | input | RF input, 100 ohm differential, AC-coupled inside |
| RFOUT_P, RFOUT_N | output | RF output into 100 ohm differential |
| IREF | input | PTAT bias current, 10 uA at 27 C, sunk by the IP |
| REFP, REFN | input | detector reference, DC |
| PD | input | power-down, active high |
| BASE0..4, GAIN0..4, LOOP_EN | input | codes in force, from the controller |
| CMP_CLK | input | comparator strobe, from the controller |
| CMP, CMPB | output | comparator decision, to the controller |

The controller (`rtl/pa_ctrl.sv`) has CLK, RST_N, PD, CAL_START, LOAD, BASE_IN[4:0], GAIN_IN[4:0],
LOOP_IN and CMP as inputs, and CAL_LEVEL, CAL_DONE, CAL_FAIL, BASE_CODE[4:0], GAIN_CODE[4:0], LOOP_EN
and CMP_CLK as outputs.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the top `pa_top` |
| rtl/ | the controller, its directed bench, its self-checking bench and reset test, and the make fragment that builds them |
| benches/ | plain ngspice decks, one a row, with shared stimulus in `benches/include/`; block design benches in `benches/blocks/`; `benches/calibrate.py` runs the calibrate bench's level sweep and then its search |
| measure/ | the measurement library that the benches' post steps call (DFT gain, stepped P1dB, carrier-averaged settling, mu, device stress, the calibration level, the flow's reports) |
| model/ | the Python model of gain, AM-AM, detector and offsets, and the controller's search on it |
| flow/ | the stock OpenROAD flow's configuration, constraints and run script for the controller |
| layout/ | the gdstk script that draws pa_core from Magic's kit devices |
| scripts/ | gm/ID tables of the kit, a sizing look-up, the corner crossings, the coupling table of an extracted core, bench times, and the plots and tables of the documents |
| signoff/ | the sign-off configurations (`pa.toml` for the IP, `pa_core.toml` for the drawn core), the locked limits and the open list |
| doc/ | design review, design notes and datasheet |
| tests/ | pytest tests of the measurement library, the model, the flow report reader, the plots and the crossings script; the flow logs they read in `tests/cases/`; planted faults in `tests/faults/` |
