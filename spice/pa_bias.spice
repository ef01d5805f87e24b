.subckt pa_bias VDD VSS IREF PD IDACB IDACG IOFF IQ ISENSE IDET IREG

* IREF SINK
xmd IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 10 uA diode, long L for ro and matching
xmr mirror_gate IREF VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 nf=4 ad=3.48 as=3.48 pd=25.74 ps=25.74  ; 4 fingers of xmd, 40 uA reference branch
xmc cascode_bias IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 10 uA cascode bias branch

* CASCODE BIAS
xpcb cascode_bias cascode_bias VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=4 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; W/L 1/5 of a mirror unit, leaves 0.33 to 0.46 V across each mirror
xcbias cascode_bias VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40  ; 3.2 pF absorbs the cascode line on wake

* REFERENCE BRANCH
xpr reference_mid mirror_gate VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=1 nf=20 ad=12.76 as=12.76 pd=94.38 ps=94.38  ; 20 units of 4/1, gm/ID about 13 at 2 uA (table)
xprc mirror_gate cascode_bias reference_mid VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=20 ad=6.38 as=6.38 pd=50.38 ps=50.38  ; 20 cascode units of 2/0.5
cw_mirror mirror_gate VSS 40f  ; wire estimate
cw_cascode cascode_gate VSS 40f  ; wire estimate

* POWER-DOWN
* The cascode line is pulled to VDD in power-down while the mirror gates stay biased, so waking
* only has to settle the cascodes. The 40 uA reference branch keeps the mirror-gate line fast.
xinvn pd_bar PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp pd_bar PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass cascode_bias pd_bar cascode_gate VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; cascode bias sits at 0.1 to 0.4 V, an nfet passes it
xpull cascode_gate pd_bar VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT MIRRORS
xpidacb idacb_mid mirror_gate VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  ; 4 units, 8 uA, 1.6 uA a base DAC unit
xcidacb IDACB cascode_gate idacb_mid VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xpidacg idacg_mid mirror_gate VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74  ; 5 units, 10 uA
xcidacg IDACG cascode_gate idacg_mid VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
* N_off is the finger count of xpioff (4 um a finger, 2 uA); its cascode is sized for 22.
xpioff ioff_mid mirror_gate VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=1 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06  ; 12 units, 24 uA, 15 base DAC units
xcioff IOFF cascode_gate ioff_mid VDD sky130_fd_pr__pfet_01v8 w=44 l=0.5 nf=22 ad=6.96 as=6.96 pd=54.96 ps=54.96
xpiq iq_mid mirror_gate VDD VDD sky130_fd_pr__pfet_01v8 w=280 l=1 nf=70 ad=41.76 as=41.76 pd=308.9 ps=308.9  ; 70 units, 140 uA
xciq IQ cascode_gate iq_mid VDD sky130_fd_pr__pfet_01v8 w=140 l=0.5 nf=70 ad=20.88 as=20.88 pd=164.9 ps=164.9
xpisense isense_mid mirror_gate VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74  ; 5 units, 10 uA
xcisense ISENSE cascode_gate isense_mid VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
xpidet idet_mid mirror_gate VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74  ; 5 units, 10 uA
xcidet IDET cascode_gate idet_mid VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
xpireg ireg_mid mirror_gate VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74  ; 5 units, 10 uA
xcireg IREG cascode_gate ireg_mid VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74

.ends
