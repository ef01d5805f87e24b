.subckt pa_drv VDD VSS INP INN OUTP OUTN VCT IBIAS VREG PD

* INPUT TERMINATION AND COUPLING
* The termination's centre goes to VSS through a MIM, so the even mode at the pins sees 25 ohm
* above a few GHz, where the driver's Cgd into its inductive centre-tap load gives the gates negative
* conductance. The pins still take no DC.
xrtp INP TCM sky130_fd_pr__res_generic_po w=4 l=4.15  ; 50 ohm a side, 48.2 ohm/sq
xrtn TCM INN sky130_fd_pr__res_generic_po w=4 l=4.15  ; 50 ohm a side
xctc TCM VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22  ; 1 pF, 6.5 ohm at 24 GHz
xcip INP GATEP sky130_fd_pr__cap_mim_m3_1 w=19 l=19  ; 740 fF, ten times the gate load
xcin INN GATEN sky130_fd_pr__cap_mim_m3_1 w=19 l=19  ; 740 fF, ten times the gate load
xrgp IBIAS GATEP VSS sky130_fd_pr__res_high_po w=1 l=60  ; 20 kohm gate feed
xrgn IBIAS GATEN VSS sky130_fd_pr__res_high_po w=1 l=60  ; 20 kohm gate feed

* BIAS REPLICA
xmb IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58  ; one driver finger, 1:18
xcb IBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10  ; 200 fF, holds RF off the replica

* DRIVER PAIR
xm1 OUTP GATEP VSS VSS sky130_fd_pr__nfet_01v8 w=45 l=0.15 nf=18 ad=6.525 as=7.25 pd=50.22 ps=55.8  ; gm/ID 11 at 1 mA
xm2 OUTN GATEN VSS VSS sky130_fd_pr__nfet_01v8 w=45 l=0.15 nf=18 ad=6.525 as=7.25 pd=50.22 ps=55.8  ; gm/ID 11 at 1 mA
xrl OUTP OUTN sky130_fd_pr__res_generic_po w=2 l=141  ; 3.4 kohm, about a quarter of the load conductance at tt
* A triode nfet across the primary, gated from VDD, conducts most with fast devices at high supply,
* where the output stage has the most gain, so it narrows the path's gain spread over corners.
* It carries most of the load conductance, so the poly's resistance corner moves the gain little.
xtl OUTP VDD OUTN VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; about 1.1 kohm at tt, 0.6 kohm at ff_cold, 2.8 kohm at ss_cold_lowrc

* VCT REGULATOR
* The stack below the follower gate stays mostly gate-source drops, because the PTAT reference current
* into a poly resistor alone would move VCT by 40% over the corners.
* The follower gate sits within 0.25 V of VDD at ss_cold, too close for the bias block's cascoded
* source, so the reference current lands in a diode at VREG and is turned round by a wide pfet here.
* The follower's own gate capacitance holds VG.
xmrv VREG VREG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16  ; VREG receiver, 10 uA, gm/ID 12
xmrm VRP VREG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74  ; 1:2, 20 uA charges the follower gate in under 100 ns
xpr0 VRP VRP VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9  ; 0.6 uA/um, saturates at 0.1 V
xpr1 VG VRP VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9  ; 1:1 into the replica stack
xrr VG VRX VSS sky130_fd_pr__res_high_po w=2 l=15  ; 2.5 kohm, 0.05 V of VCT
xmrb VRX VRX VRY VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  ; two follower fingers, 2 uA/um
xmra VRY VRY VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9  ; weak inversion, 0.6 V of VCT
xmf VDD VG VCT VSS sky130_fd_pr__nfet_01v8_lvt w=1000 l=0.15 nf=200 ad=145 as=146.5 pd=1058 ps=1068.6  ; follower, 2 uA/um at 2 mA
xcv VCT VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22  ; 1 pF centre-tap bypass

* POWER-DOWN
* The clamp gates hang on a filtered copy of PD, so the RF that their gate-drain capacitance picks up
* from VCT and the gate feed goes to VSS here instead of onto the shared PD net.
xrpd PD PD_FILTERED VSS sky130_fd_pr__res_high_po w=1 l=60  ; 20 kohm
xcpd PD_FILTERED VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10  ; 200 fF, 4 ns
xpb IBIAS PD_FILTERED VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; clamp
xpg VREG PD_FILTERED VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; clamp
xpf VG PD_FILTERED VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; clamp
xpc VCT PD_FILTERED VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  ; clamp

* WIRE LOADS
cwop OUTP VSS 10f  ; wire estimate
cwon OUTN VSS 10f  ; wire estimate
cwct VCT VSS 10f  ; wire estimate
.ends pa_drv
