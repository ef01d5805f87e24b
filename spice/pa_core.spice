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
* The loop current enters at VFB and reaches the replica through the filter resistor, which lifts
* VFB by its drop on top of the replica's own rise.
xmr CR IQ VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  ; two output fingers, 1:25
xmrc IQ VCAS CR VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  ; two cascode fingers, 1:25
xrf IQ VFB VSS sky130_fd_pr__res_high_po w=1 l=6  ; 2.2 kohm, also the lift per loop current
xcf VFB VSS sky130_fd_pr__cap_mim_m3_1 w=17 l=17  ; 600 fF, 1.3 ns with the filter resistor

* SENSE BIAS
xmsb ISENSE ISENSE VSN VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  ; replica of one sense pair
xmsn VSN VSN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; gm/ID 12 at 10 uA
xmks SS VSN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 10 uA sense sink
xmkr SR VSN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 10 uA reference sink

* SENSE PAIR
xccp GP GSP sky130_fd_pr__cap_mim_m3_1 w=3 l=3  ; 20 fF
xccn GN GSN sky130_fd_pr__cap_mim_m3_1 w=3 l=3  ; 20 fF
xrsp ISENSE GSP VSS sky130_fd_pr__res_high_po w=0.5 l=50  ; 33 kohm
xrsn ISENSE GSN VSS sky130_fd_pr__res_high_po w=0.5 l=50  ; 33 kohm
xmsp VDD GSP SS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 5 uA, near weak inversion
xmsm VDD GSN SS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 5 uA, near weak inversion
xcss SS VSS sky130_fd_pr__cap_mim_m3_1 w=17 l=17  ; 600 fF rectifier filter, 2 ns

* REFERENCE PAIR
xmfp VDD ISENSE SR VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; matches the sense pair
xmfm VDD ISENSE SR VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; matches the sense pair
xcsr SR VSS sky130_fd_pr__cap_mim_m3_1 w=17 l=17  ; matches the sense filter

* TRANSCONDUCTOR
xmta NX SS TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; weak inversion at 16 uA
xmtb PB SR TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; weak inversion at 16 uA
xmen TAIL LOOP_EN TE VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; loop enable
xmg1 TE IGAIN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16  ; tail, 1:1
xmg0 IGAIN IGAIN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16  ; IGAIN receiver
xmg2 DZ IGAIN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; dead zone, IGAIN/3

* ONE-WAY MIRROR
* The excess of the sense side over the reference side and the dead zone is the only current that
* reaches the replica, so the loop adds nothing without RF whatever the code.
xpb0 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  ; reference-side current
xpb1 NX PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  ; 1:1
xpz0 DZ DZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; dead-zone current
xpz1 NX DZ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 1:1
xpd0 NX NX VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  ; excess only
xpd1 VFB NX VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  ; 1:1, at most 2/3 IGAIN into the replica

* POWER-DOWN
xqiq IQ PD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; clamp
xqig IGAIN PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; clamp
xqis ISENSE PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; clamp
xqsn VSN PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; clamp

* WIRE LOADS
cwdp DP VSS 15f  ; wire estimate
cwdn DN VSS 15f  ; wire estimate
cwgp GP VSS 10f  ; wire estimate
cwgn GN VSS 10f  ; wire estimate
cwfb VFB VSS 5f  ; wire estimate
.ends pa_core
