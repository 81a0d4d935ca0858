* front sample-and-hold, bottom-plate sampling, flip-around hold
.subckt sah vinp vinn voutp voutn vcm vcmi vbp vbn phs phsb pha phab sums rsts rstsb
+ wake wakeb pd pdb vdd vss

* SAMPLING CAPACITORS
* 400 fF a side: Cs and Cf of an mdac_caps block in parallel
xcap topp botp botp topn botn botn vss mdac_caps

* INPUT SWITCHES
xinp vinp botp phs phsb vss tgate_sh
xinn vinn botn phs phsb vss tgate_sh

* SUMMING NODES
* opened by the early phase, so the sampling instant is signal independent
xsump topp vcmi sums vss nswitch
xsumn topn vcmi sums vss nswitch

* FLIP TO THE OUTPUT
xflp botp voutp pha phab vdd vss tgate
xfln botn voutn pha phab vdd vss tgate

* AMPLIFIER
* the p-side summing node is the inverting input for voutp
xota topn topp voutp voutn vcm vbp vbn pha phab phs phsb rsts rstsb wake wakeb pd pdb vdd vss ota

* WIRE ESTIMATES
* 3 fF per summing node, 20 fF per output; the bottom plates come from the drawn mdac_caps
ctopp topp vss 3f
ctopn topn vss 3f
coutp voutp vss 20f
coutn voutn vss 20f
* n-well of each input switch pmos on its input, about 90 um2 and 37 um of edge
cwellp vinp vss 25f
cwelln vinn vss 25f
.ends
