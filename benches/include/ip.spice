.include spice/pa_top.spice

* SUPPLIES
vsupply vdd 0 {vdd}
vpa vdd vddpa 0
vlogic vlogic 0 {vdd}

* PTAT REFERENCE CURRENT
biref vdd iref i = {iref_27c}*(temper+273.15)/300.15
riref vdd iref 20meg

xdut vdd vddpa 0 rfin_p rfin_n rfout_p rfout_n iref refp refn pd loop_en
+ base0 base1 base2 base3 base4 gain0 gain1 gain2 gain3 gain4 cmp_clk cmp cmpb pa_top
