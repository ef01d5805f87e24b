.subckt pa_xfmr P1 P2 PC S1 S2 SC lp=4.5n ls=9.5n k=0.75 q=10 f0=2.44g cpw=2.09 cpl=2.09 csw=2.09 csl=2.09

* WINDINGS
lp1 P1 p1r {lp}
rp1 p1r PC {6.2832*f0*lp/q}
lp2 PC p2r {lp}
rp2 p2r P2 {6.2832*f0*lp/q}
ls1 S1 s1r {ls}
rs1 s1r SC {6.2832*f0*ls/q}
ls2 SC s2r {ls}
rs2 s2r S2 {6.2832*f0*ls/q}

* COUPLING
* Each primary half couples to the secondary half beside it, so the differential mode sees k exactly.
k1 lp1 ls1 {k}
k2 lp2 ls2 {k}

* TUNING
xcp P1 P2 sky130_fd_pr__cap_mim_m3_1 w={cpw} l={cpl}
xcs S1 S2 sky130_fd_pr__cap_mim_m3_1 w={csw} l={csl}
.ends pa_xfmr
