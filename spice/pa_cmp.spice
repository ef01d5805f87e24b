.subckt pa_cmp VDD VSS INP INN CLK PD Q QB

* STROBE GATING
xpdn pd_bar PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdp pd_bar PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgn1 clk_bar CLK gate_mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgn2 gate_mid pd_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgp1 clk_bar CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgp2 clk_bar pd_bar VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcn strobe clk_bar VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; drives the tail and four precharge gates
xcp strobe clk_bar VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
cw_strobe strobe VSS 5f  ; wire estimate

* STRONGARM
xtail tail strobe VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16  ; strobe switch, minimum L for speed
xinp node_a INP tail VSS sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=8 ad=4.35 as=4.35 pd=32.9 ps=32.9  ; 12 um2, holds the latch's share of the offset under 3 mV sigma at ff_cold
xinn node_b INN tail VSS sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=8 ad=4.35 as=4.35 pd=32.9 ps=32.9  ; 12 um2, holds the latch's share of the offset under 3 mV sigma at ff_cold
xlna out_a out_b node_a VSS sky130_fd_pr__nfet_01v8 w=3 l=0.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; latch pair, L of 0.3 for matching
xlnb out_b out_a node_b VSS sky130_fd_pr__nfet_01v8 w=3 l=0.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlpa out_a out_b VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlpb out_b out_a VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrpa out_a strobe VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrpb out_b strobe VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrna node_a strobe VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.9 as=2.9 pd=22.9 ps=22.9  ; low idle resistance, input ripple through Cgd lifts node_a less
xrnb node_b strobe VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.9 as=2.9 pd=22.9 ps=22.9

* OUTPUT BUFFERS
* Inverters isolate the StrongARM outputs from the latch, whose input load depends on its state
* and otherwise shows up as a few millivolts of hysteresis.
xsn set out_a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp set out_a VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrn reset out_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrp reset out_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* SR LATCH
xqn1 Q reset VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqn2 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqp1 q_mid reset VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqp2 Q QB q_mid VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbn1 QB set VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn2 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp1 qb_mid set VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbp2 QB Q qb_mid VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends
