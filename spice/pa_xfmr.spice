.subckt pa_xfmr P1 P2 PC S1 S2 SC lpri=8n lsec=17n k=0.75 q=10 f0=2.44g khalf=0.9 keven=0.3 cpw=2.09 cpl=2.09 csw=2.09 csl=2.09
* Four coupled half-windings stand for a symmetric centre-tapped spiral pair, and lpri, lsec, k and q are the design's end-to-end values.

* WINDINGS
lp1 P1 p1r {lpri/(2*(1+khalf))}
rp1 p1r PC {6.2832*f0*lpri/(2*q)}
lp2 PC p2r {lpri/(2*(1+khalf))}
rp2 p2r P2 {6.2832*f0*lpri/(2*q)}
ls1 S1 s1r {lsec/(2*(1+khalf))}
rs1 s1r SC {6.2832*f0*lsec/(2*q)}
ls2 SC s2r {lsec/(2*(1+khalf))}
rs2 s2r S2 {6.2832*f0*lsec/(2*q)}

* COUPLING
* Facing and crossed halves differ only by keven over the halves' leakage, so a centre tap sees
* leakage inductance and the even mode barely reaches the other winding.
kpp lp1 lp2 {khalf}
kss ls1 ls2 {khalf}
kfacing1 lp1 ls1 {(k*(1+khalf) + keven*(1-khalf))/2}
kfacing2 lp2 ls2 {(k*(1+khalf) + keven*(1-khalf))/2}
kcross1 lp1 ls2 {(k*(1+khalf) - keven*(1-khalf))/2}
kcross2 lp2 ls1 {(k*(1+khalf) - keven*(1-khalf))/2}

* TUNING
xcp P1 P2 sky130_fd_pr__cap_mim_m3_1 w={cpw} l={cpl}
xcs S1 S2 sky130_fd_pr__cap_mim_m3_1 w={csw} l={csl}
.ends pa_xfmr
