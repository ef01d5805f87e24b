.subckt pa_idac5 VDD VSS IIN B0 B1 B2 B3 B4 IOUT PD

* REFERENCE DIODE
* The diode's gate reaches its drain through a pass switch, so NB holds its charge in power-down
* whatever the IIN pin does, and the mirrors wake without recharging their gates.
xmn_pass IIN PDB NB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; no DC current, L=1 for low leakage in power-down
xmn_ref IIN NB ref_source VSS sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; gm/ID 12 at 10 uA, L=2 row: 6.1 um
xmn_ref_off ref_source PDB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; about 10 mV at 10 uA, L=1 for low leakage

* NFET MIRROR INTO PFET REFERENCE
xmn_mirror PB NB mirror_source VSS sky130_fd_pr__nfet_01v8 w=12 l=2 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16  ; two fingers of xmn_ref, 20 uA
xmn_mirror_off mirror_source PDB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16  ; two fingers of xmn_ref_off
xmp_ref ref_drain PB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=4 nf=10 ad=11.6 as=11.6 pd=85.8 ps=85.8  ; ten unit fingers take the 20 uA
xmn_ref_on ref_drain PDB PB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; an nfet, so VGS sits near -0.5 V when off and PB does not leak
cw_pb PB VSS 20f  ; wire estimate, gate line along the array
cw_nb NB VSS 5f  ; wire estimate

* BINARY CELLS
* The unit finger is w=4 l=4 for 2 uA, about gm/ID 9 (1 uA/um in the L=2 row, with L and W doubled).
* The currents here are the gain DAC's. The base DAC takes 8 uA at IIN, so there every current scales
* by 0.8 and a unit is 1.6 uA.
* L=4 gives the output resistance that the 0.4 to 1.0 V compliance needs, and the small W keeps the
* gate line light, so PB recovers quickly from the charge that power-down moves.
* Each cell steers its current to IOUT or into VSS, so its source device never drops into triode
* and its channel charge stays off PB when a code moves. The dump costs the unselected units' current.
xmp_src0 cell0 PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 1 unit
xmp_out0 IOUT out0_n cell0 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; 1 um a unit, tens of mV at 2 uA
xmp_dump0 VSS dump0_n cell0 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; copy of xmp_out0, holds cell0 near its IOUT level
xmp_src1 cell1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16  ; 2 units
xmp_out1 IOUT out1_n cell1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16  ; 1 um a unit, tens of mV at 2 uA
xmp_dump1 VSS dump1_n cell1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16  ; copy of xmp_out1, holds cell1 near its IOUT level
xmp_src2 cell2 PB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32  ; 4 units
xmp_out2 IOUT out2_n cell2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32  ; 1 um a unit, tens of mV at 2 uA
xmp_dump2 VSS dump2_n cell2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32  ; copy of xmp_out2, holds cell2 near its IOUT level
xmp_src3 cell3 PB VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=4 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64  ; 8 units
xmp_out3 IOUT out3_n cell3 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64  ; 1 um a unit, tens of mV at 2 uA
xmp_dump3 VSS dump3_n cell3 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64  ; copy of xmp_out3, holds cell3 near its IOUT level
xmp_src4 cell4 PB VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=4 nf=16 ad=18.56 as=18.56 pd=137.28 ps=137.28  ; 16 units
xmp_out4 IOUT out4_n cell4 VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=16 ad=4.64 as=4.64 pd=41.28 ps=41.28  ; 1 um a unit, tens of mV at 2 uA
xmp_dump4 VSS dump4_n cell4 VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=16 ad=4.64 as=4.64 pd=41.28 ps=41.28  ; copy of xmp_out4, holds cell4 near its IOUT level
cw_iout IOUT VSS 10f  ; wire estimate, output rail along the array

* POWER-DOWN AND BIT GATING
xmn_pdb PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic, minimum size
xmp_pdb PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; logic, twice the nfet
xmn_inv0 bit0_n B0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic, minimum size
xmp_inv0 bit0_n B0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic, minimum size
xmp_out_bit0 out0_n B0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic, minimum size
xmp_out_awake0 out0_n PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic, minimum size
xmn_out_bit0 out0_n B0 out_stack0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic, minimum size
xmn_out_awake0 out_stack0 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic, minimum size
xmp_dump_bit0 dump0_n bit0_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic, minimum size
xmp_dump_awake0 dump0_n PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic, minimum size
xmn_dump_bit0 dump0_n bit0_n dump_stack0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic, minimum size
xmn_dump_awake0 dump_stack0 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic, minimum size
xmn_inv1 bit1_n B1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic, minimum size
xmp_inv1 bit1_n B1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic, minimum size
xmp_out_bit1 out1_n B1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic, minimum size
xmp_out_awake1 out1_n PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic, minimum size
xmn_out_bit1 out1_n B1 out_stack1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic, minimum size
xmn_out_awake1 out_stack1 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic, minimum size
xmp_dump_bit1 dump1_n bit1_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic, minimum size
xmp_dump_awake1 dump1_n PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic, minimum size
xmn_dump_bit1 dump1_n bit1_n dump_stack1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic, minimum size
xmn_dump_awake1 dump_stack1 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic, minimum size
xmn_inv2 bit2_n B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic, minimum size
xmp_inv2 bit2_n B2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic, minimum size
xmp_out_bit2 out2_n B2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic, minimum size
xmp_out_awake2 out2_n PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic, minimum size
xmn_out_bit2 out2_n B2 out_stack2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic, minimum size
xmn_out_awake2 out_stack2 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic, minimum size
xmp_dump_bit2 dump2_n bit2_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic, minimum size
xmp_dump_awake2 dump2_n PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic, minimum size
xmn_dump_bit2 dump2_n bit2_n dump_stack2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic, minimum size
xmn_dump_awake2 dump_stack2 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic, minimum size
xmn_inv3 bit3_n B3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic, minimum size
xmp_inv3 bit3_n B3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic, minimum size
xmp_out_bit3 out3_n B3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic, minimum size
xmp_out_awake3 out3_n PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic, minimum size
xmn_out_bit3 out3_n B3 out_stack3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic, minimum size
xmn_out_awake3 out_stack3 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic, minimum size
xmp_dump_bit3 dump3_n bit3_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic, minimum size
xmp_dump_awake3 dump3_n PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic, minimum size
xmn_dump_bit3 dump3_n bit3_n dump_stack3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic, minimum size
xmn_dump_awake3 dump_stack3 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic, minimum size
xmn_inv4 bit4_n B4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic, minimum size
xmp_inv4 bit4_n B4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic, minimum size
xmp_out_bit4 out4_n B4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic, minimum size
xmp_out_awake4 out4_n PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic, minimum size
xmn_out_bit4 out4_n B4 out_stack4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic, minimum size
xmn_out_awake4 out_stack4 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic, minimum size
xmp_dump_bit4 dump4_n bit4_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic, minimum size
xmp_dump_awake4 dump4_n PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic, minimum size
xmn_dump_bit4 dump4_n bit4_n dump_stack4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic, minimum size
xmn_dump_awake4 dump_stack4 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic, minimum size

.ends pa_idac5
