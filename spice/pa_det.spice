.subckt pa_det VDD VSS INP INN REFP REFN OUTP OUTN IBIAS PD

* RF COUPLING
xcinp INP gate_p sky130_fd_pr__cap_mim_m3_1 w=50 l=50  ; 5 pF, 14 times the gate load
xcinn INN gate_n sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xrgp gate_p ref_mid VSS sky130_fd_pr__res_high_po w=0.35 l=215.1  ; 200k, corner far below the carrier
xrgn gate_n ref_mid VSS sky130_fd_pr__res_high_po w=0.35 l=215.1
cw_gate_p gate_p VSS 5f  ; wire estimate
cw_gate_n gate_n VSS 5f  ; wire estimate

* REFERENCE MIDPOINT
* The divider stays on in power-down, so the RF gates keep their bias and need no slow recharge.
xrmp REFP ref_mid VSS sky130_fd_pr__res_high_po w=0.35 l=215.1  ; 0.8 uA from the reference pins
xrmn ref_mid REFN VSS sky130_fd_pr__res_high_po w=0.35 l=215.1

* SQUARE-LAW QUAD
xrfp drain_n gate_p source VSS sky130_fd_pr__nfet_01v8 w=18 l=3 nf=3 ad=3.48 as=3.48 pd=25.16 ps=25.16  ; 54 um2, K about 0.6 mA/V2 for 40 mV/dB at ss_hot, overdrive 0.13 to 0.27 V at 160 uA with no RF
xrfn drain_n gate_n source VSS sky130_fd_pr__nfet_01v8 w=18 l=3 nf=3 ad=3.48 as=3.48 pd=25.16 ps=25.16  ; 54 um2, K about 0.6 mA/V2 for 40 mV/dB at ss_hot, overdrive 0.13 to 0.27 V at 160 uA with no RF
xrefp drain_p REFP source VSS sky130_fd_pr__nfet_01v8 w=18 l=3 nf=3 ad=3.48 as=3.48 pd=25.16 ps=25.16  ; 54 um2, K about 0.6 mA/V2 for 40 mV/dB at ss_hot, overdrive 0.13 to 0.27 V at 160 uA with no RF
xrefn drain_p REFN source VSS sky130_fd_pr__nfet_01v8 w=18 l=3 nf=3 ad=3.48 as=3.48 pd=25.16 ps=25.16  ; 54 um2, K about 0.6 mA/V2 for 40 mV/dB at ss_hot, overdrive 0.13 to 0.27 V at 160 uA with no RF
cw_source source VSS 5f  ; wire estimate

* LOADS AND FILTER
xrlp VDD drain_p VSS sky130_fd_pr__res_high_po w=2.85 l=71.66  ; 8.2k, R*K gives about 50 mV/dB at the first trip, 0.76 V common mode at ss_hot
xrln VDD drain_n VSS sky130_fd_pr__res_high_po w=2.85 l=71.66
xcdp drain_p VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8  ; 0.13 pF, first pole with the load
xcdn drain_n VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xrfp2 drain_p OUTP VSS sky130_fd_pr__res_high_po w=0.69 l=16.5  ; 7.7k, twice the R and half the C of the second pole keep its ripple and cut the settling
xrfn2 drain_n OUTN VSS sky130_fd_pr__res_high_po w=0.69 l=16.5
xcop OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8  ; 0.13 pF, also absorbs comparator kickback
xcon OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8
cw_outp OUTP VSS 5f  ; wire estimate
cw_outn OUTN VSS 5f  ; wire estimate

* TAIL
xdiode IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=6.5 l=1 nf=1 ad=1.885 as=1.885 pd=13.58 ps=13.58  ; 10 uA receiver, gm/ID 15 (table)
xtail source IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=104 l=1 nf=16 ad=16.96 as=16.96 pd=122.2 ps=122.2  ; 16 fingers of the receiver, 160 uA
xoff IBIAS PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; power-down grounds the tail gate

.ends
