pa_ctrl in d_cosim with kit inverters on every output

* SUPPLY
vdd vdd 0 {vdd}

* STIMULUS
* The clock gets 100 ps edges and passes one kit inverter before the bridge, as the top level drives it.
vclk clk_src 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
xclk clk_src 0 0 vdd vdd clk_a sky130_fd_sc_hd__inv_2
vrst rst_a 0 pwl(0 0 20n 0 20.1n {vdd})
vpd pd_a 0 0
vstart start_a 0 pwl(0 0 101n 0 101.1n {vdd} 131n {vdd} 131.1n 0)
* CMP rises during base code 6 and falls again for the first two gain codes.
vcmp cmp_a 0 pwl(0 0 851n 0 851.1n {vdd} 901n {vdd} 901.1n 0 1001n 0 1001.1n {vdd})

* INPUT BRIDGES
ain [clk_a rst_a pd_a start_a cmp_a 0] [clk rst_n pd cal_start cmp tied_low] bridge_in
.model bridge_in adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p

* CONTROLLER
* Port order: CLK RST_N PD CAL_START LOAD BASE_IN[4:0] GAIN_IN[4:0] LOOP_IN CMP,
* then CAL_LEVEL CAL_DONE CAL_FAIL BASE_CODE[4:0] GAIN_CODE[4:0] LOOP_EN CMP_CLK, vectors MSB first.
actrl [clk rst_n pd cal_start tied_low
+      tied_low tied_low tied_low tied_low tied_low
+      tied_low tied_low tied_low tied_low tied_low
+      tied_low cmp]
+     [cal_level cal_done cal_fail
+      base4 base3 base2 base1 base0
+      gain4 gain3 gain2 gain1 gain0
+      loop_en cmp_clk] ctrl
* signoff replaces $ROOT with the project's root (make rtl builds the image). Plain ngspice leaves
* it as text, and then d_cosim runs with no ports and no error, so check base_code_end.
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pa_ctrl.vvp"] delay=100p

* OUTPUT BRIDGES
aout [cal_level cal_done cal_fail base4 base3 base2 base1 base0 gain4 gain3 gain2 gain1 gain0 loop_en cmp_clk]
+    [cal_level_a cal_done_a cal_fail_a base4_a base3_a base2_a base1_a base0_a
+     gain4_a gain3_a gain2_a gain1_a gain0_a loop_en_a cmp_clk_a] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p

* KIT INVERTER LOADS
xl0 cal_level_a 0 0 vdd vdd cal_level_b sky130_fd_sc_hd__inv_2
xl1 cal_done_a 0 0 vdd vdd cal_done_b sky130_fd_sc_hd__inv_2
xl2 cal_fail_a 0 0 vdd vdd cal_fail_b sky130_fd_sc_hd__inv_2
xl3 base4_a 0 0 vdd vdd base4_b sky130_fd_sc_hd__inv_2
xl4 base3_a 0 0 vdd vdd base3_b sky130_fd_sc_hd__inv_2
xl5 base2_a 0 0 vdd vdd base2_b sky130_fd_sc_hd__inv_2
xl6 base1_a 0 0 vdd vdd base1_b sky130_fd_sc_hd__inv_2
xl7 base0_a 0 0 vdd vdd base0_b sky130_fd_sc_hd__inv_2
xl8 gain4_a 0 0 vdd vdd gain4_b sky130_fd_sc_hd__inv_2
xl9 gain3_a 0 0 vdd vdd gain3_b sky130_fd_sc_hd__inv_2
xl10 gain2_a 0 0 vdd vdd gain2_b sky130_fd_sc_hd__inv_2
xl11 gain1_a 0 0 vdd vdd gain1_b sky130_fd_sc_hd__inv_2
xl12 gain0_a 0 0 vdd vdd gain0_b sky130_fd_sc_hd__inv_2
xl13 loop_en_a 0 0 vdd vdd loop_en_b sky130_fd_sc_hd__inv_2
xl14 cmp_clk_a 0 0 vdd vdd cmp_clk_b sky130_fd_sc_hd__inv_2

.control
save vdd base4_b base3_b base2_b base1_b base0_b gain4_b gain3_b gain2_b gain1_b gain0_b
+ cal_level_b cal_done_b cal_fail_b loop_en_b cmp_clk_a
tran 50p 1.1u

* FIGURES
* The inverters flip each bit, so a bit is one where its load output sits low.
let last = length(v(vdd)) - 1
let half = v(vdd)[last] / 2
let base_code_end = 16*(v(base4_b)[last] lt half) + 8*(v(base3_b)[last] lt half) + 4*(v(base2_b)[last] lt half) + 2*(v(base1_b)[last] lt half) + (v(base0_b)[last] lt half)
let gain_code_end = 16*(v(gain4_b)[last] lt half) + 8*(v(gain3_b)[last] lt half) + 4*(v(gain2_b)[last] lt half) + 2*(v(gain1_b)[last] lt half) + (v(gain0_b)[last] lt half)
let cal_done_end = v(cal_done_b)[last] lt half
let loop_en_end = v(loop_en_b)[last] lt half
echo "base_code_end = $&base_code_end"
echo "gain_code_end = $&gain_code_end"
echo "cal_done_end = $&cal_done_end"
echo "loop_en_end = $&loop_en_end"
meas tran first_strobe when v(cmp_clk_a)=0.9 rise=1
meas tran done_time when v(cal_done_b)=0.9 fall=1
.endc
.end
