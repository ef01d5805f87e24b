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
                                                                   |
                                          BASE_CODE, GAIN_CODE, LOOP_EN, CAL_LEVEL <--+
```

## Results

RESULTS_TABLE

## Using it

The project needs these tools on the machine: ngspice 45 with XSPICE d_cosim and its Icarus shim
(`ivlng.vpi`), Icarus Verilog, Yosys, the SKY130 PDK (sky130A under `$PDK_ROOT`), Python 3 with
NumPy and pytest, and `signoff`, the project's sign-off tool. Only a last line of `SIGNOFF PASS`
from `signoff run` is signed off; `SIGNOFF OPEN` means that every failure is on the open list in
`signoff/pending`.

Run the whole IP on transistors at tt with the controller holding loaded codes, which prints the
function bench's figures:

```
make function
```

Run the tests (measurement library and the controller's directed bench):

```
make test
```

CI (`.ci/run`) installs the Python packages, builds everything from source (`make build`: gm/ID
tables and the controller image for d_cosim), runs `make test`, then `signoff run` on each
configuration in `signoff/`, and prints `signoff/pending`.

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
| rtl/ | the controller, its directed Icarus bench and the make fragment that builds both |
| benches/ | plain ngspice decks, one a row, with shared stimulus in `benches/include/`; block design benches in `benches/blocks/` |
| measure/ | the measurement library that the benches' post steps call (DFT gain, stepped P1dB, carrier-averaged settling, mu, device stress) |
| scripts/ | gm/ID tables of the kit, a sizing look-up and the P1dB plot |
| signoff/ | the sign-off configuration, the locked limits and the open list |
| doc/ | design review, design notes and datasheet |
| tests/ | pytest tests of the measurement library |
