* DETECTOR REFERENCE
vrefp refp_src 0 {ref_cm + ref_diff/2}
vrefn refn_src 0 {ref_cm - ref_diff/2}
rrefp refp_src refp 1k
rrefn refn_src refn 1k
