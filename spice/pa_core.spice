.subckt pa_core VDD VSS GP GN VFB DP DN IQ ISENSE IGAIN LOOP_EN PD

* OUTPUT PAIR AND CASCODES
xm1p CP GP VSS VSS sky130_fd_pr__nfet_01v8 w=250 l=0.15 nf=50 ad=36.25 as=37.7 pd=264.5 ps=275.1  ; 14 uA/um, just under the g3 zero for flat gain at 0 dBm
xm1n CN GN VSS VSS sky130_fd_pr__nfet_01v8 w=250 l=0.15 nf=50 ad=36.25 as=37.7 pd=264.5 ps=275.1  ; 14 uA/um, just under the g3 zero for flat gain at 0 dBm
xm2p DP VCASP CP VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=50 ad=29 as=30.16 pd=214.5 ps=223.1  ; matches the output device
xm2n DN VCASN CN VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=50 ad=29 as=30.16 pd=214.5 ps=223.1  ; matches the output device

* CASCODE GATE DIVIDERS
* Each cascode gate follows about a sixth of its own drain swing, so at full drive the drain
* peak is shared between the cascode and the output device instead of falling on the cascode alone.
xrcp VDD VCASP VSS sky130_fd_pr__res_high_po w=0.5 l=50  ; 33 kohm, DC from VDD
xrcn VDD VCASN VSS sky130_fd_pr__res_high_po w=0.5 l=50  ; 33 kohm, DC from VDD
xcdp DP VCASP sky130_fd_pr__cap_mim_m3_1 w=12 l=12  ; 290 fF, with Cgd the upper arm
xcdn DN VCASN sky130_fd_pr__cap_mim_m3_1 w=12 l=12  ; 290 fF, with Cgd the upper arm
xcgp VCASP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; 1.8 pF lower arm
xcgn VCASN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; 1.8 pF lower arm

* REPLICA CASCODE GATE
xrcas VDD VCAS VSS sky130_fd_pr__res_high_po w=1 l=15  ; 5 kohm
xccas VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10  ; 200 fF bypass

* REPLICA AND VFB FILTER
* The loop current enters at VFB and lifts it through the replica's own 1/gm and a small series
* resistor. The gates load VFB with about 0.8 pF besides the ripple capacitor, so the resistance is
* kept low and the loop current high to hold this pole near 3 ns.
* A 600 fF capacitor here resonates with the secondary's leakage inductance near 4.88 GHz and
* raises the ripple, so the capacitor is sized to put that resonance well below.
xmr CR IQ VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  ; two output fingers, 1:25
xmrc IQ VCAS CR VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  ; two cascode fingers, 1:25
xrf IQ VFB VSS sky130_fd_pr__res_high_po w=2 l=0.6  ; 0.1 kohm, keeps VFB a node apart from the IQ pin
xcf VFB VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35  ; 2.5 pF ripple filter

* SENSE BIAS
xmsb ISENSE ISENSE VSN VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  ; replica of one sense pair
xmsn VSN VSN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16  ; two 1 um units at 10 uA, gm/ID 12
xmks SS VSN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74  ; 20 uA sense sink
xmkr SR VSN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74  ; 20 uA reference sink

* SENSE PAIR
* The coupling capacitors are sized against the sense gate as drawn, about 15 fF of gate and
* wiring, so that three quarters of the output gate's swing reaches it. Their top plates face the
* sense gates, which leaves the bottom plates' own capacitance on GP and GN.
xccp GSP GP sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5  ; 44 fF
xccn GSN GN sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5  ; 44 fF
xrsp GB GSP VSS sky130_fd_pr__res_high_po w=0.5 l=50  ; 33 kohm
xrsn GB GSN VSS sky130_fd_pr__res_high_po w=0.5 l=50  ; 33 kohm
xmsp VDD GSP SS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 10 uA, moderate inversion
xmsm VDD GSN SS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 10 uA, moderate inversion
xcss SS VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8  ; 130 fF, 150 mV/ns at 20 uA, so SS falls back within a few ns when the drive drops

* REFERENCE PAIR
* VFB is the common mode of GP and GN, so its own movement reaches the sense gates through their
* coupling capacitors. The reference gates take it from VFB through an equal network, so that it
* cancels in the transconductor instead of feeding back into the lift and peaking the step response.
xcrp GRP VFB sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5  ; matches xccp
xcrn GRN VFB sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5  ; matches xccn
xrrp GB GRP VSS sky130_fd_pr__res_high_po w=0.5 l=50  ; matches xrsp
xrrn GB GRN VSS sky130_fd_pr__res_high_po w=0.5 l=50  ; matches xrsn
xmfp VDD GRP SR VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; matches the sense pair
xmfm VDD GRN SR VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; matches the sense pair
xcsr SR VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8  ; matches the sense filter

* GATE BIAS FILTER
* While VFB moves, the four gate networks pass about 1 uA through their resistors. A low-pass
* between them and ISENSE smooths that current before it reaches ISENSE and the sinks' gate line
* VSN below it. A larger capacitor slows the wake-up, because ISENSE charges it from 10 uA.
xrgb ISENSE GB VSS sky130_fd_pr__res_high_po w=0.5 l=50  ; 33 kohm, carries no DC
xcgb GB VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5  ; 50 fF, about 2 ns with xrgb

* TRANSCONDUCTOR
xmta NA SS TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; weak inversion at 16 uA
xmtb NY SR TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; weak inversion at 16 uA
xmen TAIL LOOP_EN TE VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; loop enable
xmg1 TE IGAIN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16  ; tail, 1:1
xmg0 IGAIN IGAIN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16  ; IGAIN receiver

* SENSE-SIDE MIRROR
* A standing 5 uA keeps this mirror out of weak inversion at low gain codes. It is taken off again at NY.
xpa0 NA NA VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  ; sense-side current plus standing
xpa1 NY NA VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  ; 1:1
xmka NA VSN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; 5 uA standing
xmky NY VSN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; 5 uA standing taken off
xmg2 NY IGAIN VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58  ; dead zone, 0.42 IGAIN, above three sigma of the transconductor's offset at -20 C

* CLASS-AB RECTIFIER
* NY takes the sense side less the reference side and the dead zone. The diode takes the excess and
* the follower supplies any shortfall, so NY moves only by gate-source drops and never cuts off.
* Both carry 1 uA at the crossover, which leaves about 0.1 uA in the diode inside the dead zone.
xny0 NY NY VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; 1 uA/um at the crossover
xdmp VDD VB NY VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; shortfall follower
xvb1 VB VB VBM VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74  ; replica of the follower, 1 uA/um
xvb0 VBM VBM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74  ; replica of the diode, 1 uA/um
xmkq PQ VSN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; 5 uA replica current
xpq0 PQ PQ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpq1 VB PQ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 1:1
xcvb VB VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5  ; 50 fF holds the follower gate

* OUTPUT MIRROR
* NO carries about 60 fF of drawn wiring, so its standing current is 10 uA to keep the
* mirror pole clear of the loop's falling edge.
xny1 NO NY VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; 1:1 of the rectified current
xpo0 NO NO VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  ; rectified current plus standing
xpo1 VFB NO VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06  ; 1:6
xmko NO VSN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16  ; 10 uA standing against NO's drawn wiring
xmkf VFB VSN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=12 ad=1.74 as=2.03 pd=15.48 ps=18.06  ; 60 uA standing taken off

* POWER-DOWN
* The clamp gates hang on a filtered copy of PD, so the RF that their gate-drain capacitance picks up
* from the bias nodes goes to VSS here instead of onto the shared PD net.
xrpd PD PD_FILTERED VSS sky130_fd_pr__res_high_po w=1 l=60  ; 20 kohm
xcpd PD_FILTERED VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10  ; 200 fF, 4 ns
xqiq IQ PD_FILTERED VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; clamp
xqig IGAIN PD_FILTERED VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; clamp
xqis ISENSE PD_FILTERED VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; clamp
xqsn VSN PD_FILTERED VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; clamp
xqvb VB PD_FILTERED VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; clamp

.ends pa_core
