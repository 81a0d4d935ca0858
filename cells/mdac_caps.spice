* MDAC capacitors, 100 fF cap_cmim units, Cs = Cf = 200 fF per side
* vss ties the dummy units of the drawn array
.subckt mdac_caps topp csp cfp topn csn cfn vss
* top plate (PLUS) on the summing node, bottom plate (MINUS) on the switched side
* 8.165u square: 66.7 um2 at 1.5 fF/um2
xcsp1 topp csp cap_cmim w=8.165u l=8.165u
xcsp2 topp csp cap_cmim w=8.165u l=8.165u
xcfp1 topp cfp cap_cmim w=8.165u l=8.165u
xcfp2 topp cfp cap_cmim w=8.165u l=8.165u
xcsn1 topn csn cap_cmim w=8.165u l=8.165u
xcsn2 topn csn cap_cmim w=8.165u l=8.165u
xcfn1 topn cfn cap_cmim w=8.165u l=8.165u
xcfn2 topn cfn cap_cmim w=8.165u l=8.165u
.ends
