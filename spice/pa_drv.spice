.subckt pa_drv VDD VSS INP INN OUTP OUTN VCT IBIAS VREG PD

* INPUT TERMINATION AND COUPLING
xrt INP INN sky130_fd_pr__res_generic_po w=4 l=8.3  ; 100 ohm at 48.2 ohm/sq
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
xrl OUTP OUTN sky130_fd_pr__res_generic_po w=2 l=18.3  ; 440 ohm, sets the stage gain and the tank Q

* VCT REGULATOR
* The stack below the follower gate stays mostly gate-source drops, because the PTAT reference current
* into a poly resistor alone would move VCT by 40% over the corners.
xrr VREG VRX VSS sky130_fd_pr__res_high_po w=1 l=30  ; 10 kohm, 0.1 V of VCT
xmrb VRX VRX VRY VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; follower replica, 10 uA/um with body bias
xmra VRY VRY VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  ; weak inversion, 0.6 V of VCT
xmf VDD VREG VCT VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2  ; follower, 10 uA/um at 2 mA
xcg VREG VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15  ; 460 fF
xcv VCT VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22  ; 1 pF centre-tap bypass

* POWER-DOWN
xpb IBIAS PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; clamp
xpg VREG PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; clamp
xpc VCT PD VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  ; clamp

* WIRE LOADS
cwop OUTP VSS 10f  ; wire estimate
cwon OUTN VSS 10f  ; wire estimate
cwct VCT VSS 10f  ; wire estimate
.ends pa_drv
