* model capacitors: Cs and Cf of both sides of six MDAC arrays, top plates at a virtual ground

* ARRAYS
* Each array is its own instance, so each has its own mismatch draw. The four bottom
* plates of every array are driven one at a time, and both top plates are read, so a
* capacitor on the wrong node or two plates tied together shows as a wrong value or as
* current in the other top plate.
vtopp1 topp1 0 0
vtopn1 topn1 0 0
vcsp1 csp1 0 0 ac 0
vcfp1 cfp1 0 0 ac 0
vcsn1 csn1 0 0 ac 0
vcfn1 cfn1 0 0 ac 0
x1 topp1 csp1 cfp1 topn1 csn1 cfn1 0 mdac_caps

vtopp2 topp2 0 0
vtopn2 topn2 0 0
vcsp2 csp2 0 0 ac 0
vcfp2 cfp2 0 0 ac 0
vcsn2 csn2 0 0 ac 0
vcfn2 cfn2 0 0 ac 0
x2 topp2 csp2 cfp2 topn2 csn2 cfn2 0 mdac_caps

vtopp3 topp3 0 0
vtopn3 topn3 0 0
vcsp3 csp3 0 0 ac 0
vcfp3 cfp3 0 0 ac 0
vcsn3 csn3 0 0 ac 0
vcfn3 cfn3 0 0 ac 0
x3 topp3 csp3 cfp3 topn3 csn3 cfn3 0 mdac_caps

vtopp4 topp4 0 0
vtopn4 topn4 0 0
vcsp4 csp4 0 0 ac 0
vcfp4 cfp4 0 0 ac 0
vcsn4 csn4 0 0 ac 0
vcfn4 cfn4 0 0 ac 0
x4 topp4 csp4 cfp4 topn4 csn4 cfn4 0 mdac_caps

vtopp5 topp5 0 0
vtopn5 topn5 0 0
vcsp5 csp5 0 0 ac 0
vcfp5 cfp5 0 0 ac 0
vcsn5 csn5 0 0 ac 0
vcfn5 cfn5 0 0 ac 0
x5 topp5 csp5 cfp5 topn5 csn5 cfn5 0 mdac_caps

vtopp6 topp6 0 0
vtopn6 topn6 0 0
vcsp6 csp6 0 0 ac 0
vcfp6 cfp6 0 0 ac 0
vcsn6 csn6 0 0 ac 0
vcfn6 cfn6 0 0 ac 0
x6 topp6 csp6 cfp6 topn6 csn6 cfn6 0 mdac_caps

.control
set num_threads=1
* each capacitor in turn at 1 MHz, where the top-plate current is 2 pi f C
alter vcsp1 acmag=1
alter vcsp2 acmag=1
alter vcsp3 acmag=1
alter vcsp4 acmag=1
alter vcsp5 acmag=1
alter vcsp6 acmag=1
ac lin 1 1meg 1meg
let csp_p1_ff = mag(i(vtopp1))/(2*pi*1e6)*1e15
let csp_n1_ff = mag(i(vtopn1))/(2*pi*1e6)*1e15
let csp_p2_ff = mag(i(vtopp2))/(2*pi*1e6)*1e15
let csp_n2_ff = mag(i(vtopn2))/(2*pi*1e6)*1e15
let csp_p3_ff = mag(i(vtopp3))/(2*pi*1e6)*1e15
let csp_n3_ff = mag(i(vtopn3))/(2*pi*1e6)*1e15
let csp_p4_ff = mag(i(vtopp4))/(2*pi*1e6)*1e15
let csp_n4_ff = mag(i(vtopn4))/(2*pi*1e6)*1e15
let csp_p5_ff = mag(i(vtopp5))/(2*pi*1e6)*1e15
let csp_n5_ff = mag(i(vtopn5))/(2*pi*1e6)*1e15
let csp_p6_ff = mag(i(vtopp6))/(2*pi*1e6)*1e15
let csp_n6_ff = mag(i(vtopn6))/(2*pi*1e6)*1e15
print csp_p1_ff csp_n1_ff csp_p2_ff csp_n2_ff csp_p3_ff csp_n3_ff csp_p4_ff csp_n4_ff csp_p5_ff csp_n5_ff csp_p6_ff csp_n6_ff
alter vcsp1 acmag=0
alter vcsp2 acmag=0
alter vcsp3 acmag=0
alter vcsp4 acmag=0
alter vcsp5 acmag=0
alter vcsp6 acmag=0
alter vcfp1 acmag=1
alter vcfp2 acmag=1
alter vcfp3 acmag=1
alter vcfp4 acmag=1
alter vcfp5 acmag=1
alter vcfp6 acmag=1
ac lin 1 1meg 1meg
let cfp_p1_ff = mag(i(vtopp1))/(2*pi*1e6)*1e15
let cfp_n1_ff = mag(i(vtopn1))/(2*pi*1e6)*1e15
let cfp_p2_ff = mag(i(vtopp2))/(2*pi*1e6)*1e15
let cfp_n2_ff = mag(i(vtopn2))/(2*pi*1e6)*1e15
let cfp_p3_ff = mag(i(vtopp3))/(2*pi*1e6)*1e15
let cfp_n3_ff = mag(i(vtopn3))/(2*pi*1e6)*1e15
let cfp_p4_ff = mag(i(vtopp4))/(2*pi*1e6)*1e15
let cfp_n4_ff = mag(i(vtopn4))/(2*pi*1e6)*1e15
let cfp_p5_ff = mag(i(vtopp5))/(2*pi*1e6)*1e15
let cfp_n5_ff = mag(i(vtopn5))/(2*pi*1e6)*1e15
let cfp_p6_ff = mag(i(vtopp6))/(2*pi*1e6)*1e15
let cfp_n6_ff = mag(i(vtopn6))/(2*pi*1e6)*1e15
print cfp_p1_ff cfp_n1_ff cfp_p2_ff cfp_n2_ff cfp_p3_ff cfp_n3_ff cfp_p4_ff cfp_n4_ff cfp_p5_ff cfp_n5_ff cfp_p6_ff cfp_n6_ff
alter vcfp1 acmag=0
alter vcfp2 acmag=0
alter vcfp3 acmag=0
alter vcfp4 acmag=0
alter vcfp5 acmag=0
alter vcfp6 acmag=0
alter vcsn1 acmag=1
alter vcsn2 acmag=1
alter vcsn3 acmag=1
alter vcsn4 acmag=1
alter vcsn5 acmag=1
alter vcsn6 acmag=1
ac lin 1 1meg 1meg
let csn_p1_ff = mag(i(vtopp1))/(2*pi*1e6)*1e15
let csn_n1_ff = mag(i(vtopn1))/(2*pi*1e6)*1e15
let csn_p2_ff = mag(i(vtopp2))/(2*pi*1e6)*1e15
let csn_n2_ff = mag(i(vtopn2))/(2*pi*1e6)*1e15
let csn_p3_ff = mag(i(vtopp3))/(2*pi*1e6)*1e15
let csn_n3_ff = mag(i(vtopn3))/(2*pi*1e6)*1e15
let csn_p4_ff = mag(i(vtopp4))/(2*pi*1e6)*1e15
let csn_n4_ff = mag(i(vtopn4))/(2*pi*1e6)*1e15
let csn_p5_ff = mag(i(vtopp5))/(2*pi*1e6)*1e15
let csn_n5_ff = mag(i(vtopn5))/(2*pi*1e6)*1e15
let csn_p6_ff = mag(i(vtopp6))/(2*pi*1e6)*1e15
let csn_n6_ff = mag(i(vtopn6))/(2*pi*1e6)*1e15
print csn_p1_ff csn_n1_ff csn_p2_ff csn_n2_ff csn_p3_ff csn_n3_ff csn_p4_ff csn_n4_ff csn_p5_ff csn_n5_ff csn_p6_ff csn_n6_ff
alter vcsn1 acmag=0
alter vcsn2 acmag=0
alter vcsn3 acmag=0
alter vcsn4 acmag=0
alter vcsn5 acmag=0
alter vcsn6 acmag=0
alter vcfn1 acmag=1
alter vcfn2 acmag=1
alter vcfn3 acmag=1
alter vcfn4 acmag=1
alter vcfn5 acmag=1
alter vcfn6 acmag=1
ac lin 1 1meg 1meg
let cfn_p1_ff = mag(i(vtopp1))/(2*pi*1e6)*1e15
let cfn_n1_ff = mag(i(vtopn1))/(2*pi*1e6)*1e15
let cfn_p2_ff = mag(i(vtopp2))/(2*pi*1e6)*1e15
let cfn_n2_ff = mag(i(vtopn2))/(2*pi*1e6)*1e15
let cfn_p3_ff = mag(i(vtopp3))/(2*pi*1e6)*1e15
let cfn_n3_ff = mag(i(vtopn3))/(2*pi*1e6)*1e15
let cfn_p4_ff = mag(i(vtopp4))/(2*pi*1e6)*1e15
let cfn_n4_ff = mag(i(vtopn4))/(2*pi*1e6)*1e15
let cfn_p5_ff = mag(i(vtopp5))/(2*pi*1e6)*1e15
let cfn_n5_ff = mag(i(vtopn5))/(2*pi*1e6)*1e15
let cfn_p6_ff = mag(i(vtopp6))/(2*pi*1e6)*1e15
let cfn_n6_ff = mag(i(vtopn6))/(2*pi*1e6)*1e15
print cfn_p1_ff cfn_n1_ff cfn_p2_ff cfn_n2_ff cfn_p3_ff cfn_n3_ff cfn_p4_ff cfn_n4_ff cfn_p5_ff cfn_n5_ff cfn_p6_ff cfn_n6_ff
alter vcfn1 acmag=0
alter vcfn2 acmag=0
alter vcfn3 acmag=0
alter vcfn4 acmag=0
alter vcfn5 acmag=0
alter vcfn6 acmag=0
.endc
.end
