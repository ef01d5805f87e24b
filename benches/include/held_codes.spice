* HELD CODES THROUGH KIT BUFFERS
vbase0 base0_in 0 {vdd*(floor(base_code/1)-2*floor(base_code/2))}
vbase1 base1_in 0 {vdd*(floor(base_code/2)-2*floor(base_code/4))}
vbase2 base2_in 0 {vdd*(floor(base_code/4)-2*floor(base_code/8))}
vbase3 base3_in 0 {vdd*(floor(base_code/8)-2*floor(base_code/16))}
vbase4 base4_in 0 {vdd*(floor(base_code/16)-2*floor(base_code/32))}
vgain0 gain0_in 0 {vdd*(floor(gain_code/1)-2*floor(gain_code/2))}
vgain1 gain1_in 0 {vdd*(floor(gain_code/2)-2*floor(gain_code/4))}
vgain2 gain2_in 0 {vdd*(floor(gain_code/4)-2*floor(gain_code/8))}
vgain3 gain3_in 0 {vdd*(floor(gain_code/8)-2*floor(gain_code/16))}
vgain4 gain4_in 0 {vdd*(floor(gain_code/16)-2*floor(gain_code/32))}
xbb0 base0_in 0 0 vlogic vlogic base0 sky130_fd_sc_hd__buf_2
xbb1 base1_in 0 0 vlogic vlogic base1 sky130_fd_sc_hd__buf_2
xbb2 base2_in 0 0 vlogic vlogic base2 sky130_fd_sc_hd__buf_2
xbb3 base3_in 0 0 vlogic vlogic base3 sky130_fd_sc_hd__buf_2
xbb4 base4_in 0 0 vlogic vlogic base4 sky130_fd_sc_hd__buf_2
xbg0 gain0_in 0 0 vlogic vlogic gain0 sky130_fd_sc_hd__buf_2
xbg1 gain1_in 0 0 vlogic vlogic gain1 sky130_fd_sc_hd__buf_2
xbg2 gain2_in 0 0 vlogic vlogic gain2 sky130_fd_sc_hd__buf_2
xbg3 gain3_in 0 0 vlogic vlogic gain3 sky130_fd_sc_hd__buf_2
xbg4 gain4_in 0 0 vlogic vlogic gain4 sky130_fd_sc_hd__buf_2
xbloop loop_in 0 0 vlogic vlogic loop_en sky130_fd_sc_hd__buf_2
xbpd pd_in 0 0 vlogic vlogic pd sky130_fd_sc_hd__buf_2
xbclk clk_in 0 0 vlogic vlogic cmp_clk sky130_fd_sc_hd__buf_2
