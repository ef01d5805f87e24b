* RF SOURCE, 100 OHM DIFFERENTIAL, DC-REFERENCED
brfp emf_p 0 v = v(rf_amp)*sin(2*pi*{carrier}*time)
brfn emf_n 0 v = -v(rf_amp)*sin(2*pi*{carrier}*time)
rsrcp emf_p rfin_p 50
rsrcn emf_n rfin_n 50

* OUTPUT LOAD
rloadp rfout_p 0 50
rloadn rfout_n 0 50
