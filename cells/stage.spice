* 1.5-bit flip-around MDAC stage
.subckt stage vinp vinn voutp voutn vrefp vrefn vcm vcmi thi tlo vbp vbn phs phsb pha phab
+ sums rsts rstsb cmp dl wake wakeb pd pdb bpos bneg vdd vss

* CAPACITORS
xcap topp csp cfp topn csn cfn vss mdac_caps

* SAMPLING
xscp vinp csp phs phsb vdd vss tgate
xsfp vinp cfp phs phsb vdd vss tgate
xscn vinn csn phs phsb vdd vss tgate
xsfn vinn cfn phs phsb vdd vss tgate
xsump topp vcmi sums vss nswitch
xsumn topn vcmi sums vss nswitch

* FLIP
xflp cfp voutp pha phab vdd vss tgate
xfln cfn voutn pha phab vdd vss tgate

* REFERENCE DAC
* D = +1 puts +Vr across the pair of Cs, D = -1 puts -Vr
xdpp csp vrefp dacp dacpb vdd vss tgate
xdpn csn vrefn dacp dacpb vdd vss tgate
xdzp csp vcm dacz daczb vdd vss tgate
xdzn csn vcm dacz daczb vdd vss tgate
xdnp csp vrefn dacn dacnb vdd vss tgate
xdnn csn vrefp dacn dacnb vdd vss tgate

* AMPLIFIER
xota topn topp voutp voutn vcm vbp vbn pha phab phs phsb rsts rstsb wake wakeb pd pdb vdd vss ota

* SUB-ADC AT +-VR/4
xchi vinp vinn thi tlo cmp highabove highbelow vdd vss comparator
xclo vinp vinn tlo thi cmp lowabove lowbelow vdd vss comparator
xdec highabove lowbelow dl pdb dacp dacpb dacz daczb dacn dacnb bpos bneg vdd vss stage_decoder

.ends
