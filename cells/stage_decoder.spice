* Stage decision register and DAC select decoder
.subckt stage_decoder above below dl pdb dacp dacpb dacz daczb dacn dacnb bpos bneg vdd vss

* CLOCK AND POWER-DOWN INVERTERS
* dlb closes the master transmission gates, so it is kept fast
xdlbn dlb dl vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
xdlbp dlb dl vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.510p ad=0.510p ps=3.68u pd=3.68u
* pd only holds static lines and the sleep header
xpdn pd pdb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdp pd pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u

* MASTER P, TRANSPARENT WHILE DL IS LOW
* It holds the decision before the deadline, so the selects wait only for dl.
* transmission gate and feedback at small sizes, so the comparator output sees little load
xpasspn above dlb heldp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xpasspp above dl heldp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
* nand2 with pdb: power-down clears the bit
xmasterpp1 masterpb heldp vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xmasterpp2 masterpb pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xmasterpn1 masterpb heldp masterstackp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xmasterpn2 masterstackp pdb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
* clocked feedback, on while dl is high
xkeeppp1 keeppp masterpb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkeeppp2 heldp dlb keeppp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkeeppn2 heldp dl keeppn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkeeppn1 keeppn masterpb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* MASTER N, CLEARED WHILE P IS SET
* Two set comparators would select VREFP and VREFN at once, so D = +1 wins.
* transmission gate and feedback at small sizes, so the comparator output sees little load
xpassnn below dlb heldn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xpassnp below dl heldn vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
* nand3 with pdb and the inverted P bit
xmasternp1 masternb heldn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xmasternp2 masternb pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xmasternp3 masternb masterpb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xmasternn1 masternb heldn masterstackn1 vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xmasternn2 masterstackn1 masterpb masterstackn2 vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xmasternn3 masterstackn2 pdb vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
* clocked feedback, on while dl is high
xkeepnp1 keepnp masternb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkeepnp2 heldn dlb keepnp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkeepnn2 heldn dl keepnn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkeepnn1 keepnn masternb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* SLAVE P, TRANSPARENT WHILE DL IS HIGH
xslavepn masterpb dl slavepb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xslavepp masterpb dlb slavepb vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
* nor2 with pd drives bpos to the correction logic
xoutpp1 outstackp pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
xoutpp2 bpos slavepb outstackp vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
xoutpn1 bpos slavepb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xoutpn2 bpos pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
* clocked feedback, on while dl is low
xholdpp1 holdpp bpos vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xholdpp2 slavepb dl holdpp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xholdpn2 slavepb dlb holdpn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xholdpn1 holdpn bpos vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* SLAVE N, TRANSPARENT WHILE DL IS HIGH
xslavenn masternb dl slavenb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xslavenp masternb dlb slavenb vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
* nor2 with pd drives bneg to the correction logic
xoutnp1 outstackn pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
xoutnp2 bneg slavenb outstackn vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
xoutnn1 bneg slavenb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xoutnn2 bneg pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
* clocked feedback, on while dl is low
xholdnp1 holdnp bneg vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xholdnp2 slavenb dl holdnp vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xholdnn2 slavenb dlb holdnn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xholdnn1 holdnn bneg vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* SELECT ENABLES
* Settled before dl rises. The pmos at l=0.2u and 0.3u leak little at ff, 85 C,
* where they sit off in power-down.
xenpp enp masterpb vdd vdd sg13_lv_pmos w=2u l=0.2u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u
xenpn enp masterpb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xennp enn masternb vdd vdd sg13_lv_pmos w=2u l=0.2u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u
xennn enn masternb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
* nor3 straight from the held nodes, one stage sooner than enp and enn, and small, since
* the held nodes load the comparator; enz is held low in power-down, which stacks the
* off devices of its nands
xenzp1 enzstack1 pd vdd vdd sg13_lv_pmos w=0.5u l=0.3u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xenzp2 enzstack2 heldn enzstack1 vdd sg13_lv_pmos w=0.5u l=0.3u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xenzp3 enz heldp enzstack2 vdd sg13_lv_pmos w=0.5u l=0.3u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xenzn1 enz pd vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xenzn2 enz heldn vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
xenzn3 enz heldp vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u

* SLEEP HEADER
* Supplies the select pull-ups. It is off in power-down, where the stack with the
* off driver pmos cuts their leakage. At l=0.3u it leaks an eighth of a short device.
xsleep vddsel pd vdd vdd sg13_lv_pmos w=48u l=0.3u ng=8 as=10.920p ad=9.120p ps=63.64u pd=51.04u

* SELECT P
* nand2 with dl next to the output; its pmos and the driver nmos turn the select
* off within 0.35 ns of dl falling, inside the non-overlap gap
xnandpp1 nandp dl vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.360p ad=0.760p ps=9.36u pd=4.76u
xnandpp2 nandp enp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.360p ad=0.760p ps=9.36u pd=4.76u
xnandpn1 nandp dl nandstackp vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.700p ad=0.950p ps=11.36u pd=5.76u
xnandpn2 nandstackp enp vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.700p ad=0.950p ps=11.36u pd=5.76u
* 0.2 pF to half swing within 0.3 ns at ss, 1.08 V, -40 C, through the header
xdrivepp dacp nandp vddsel vdd sg13_lv_pmos w=14u l=0.13u ng=4 as=3.710p ad=2.660p ps=23.12u pd=15.52u
xdrivepn dacp nandp vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.020p ad=0.570p ps=7.36u pd=3.76u
* the complement is a wide nand2 of its own, one stage from dl
xcomplementpp1 dacpb dl vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2 as=1.700p ad=0.950p ps=11.36u pd=5.76u
xcomplementpp2 dacpb enp vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2 as=1.700p ad=0.950p ps=11.36u pd=5.76u
xcomplementpn1 dacpb dl complementstackp vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.040p ad=1.140p ps=13.36u pd=6.76u
xcomplementpn2 complementstackp enp vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.040p ad=1.140p ps=13.36u pd=6.76u

* SELECT Z
* sized as select P
xnandzp1 nandz dl vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.360p ad=0.760p ps=9.36u pd=4.76u
xnandzp2 nandz enz vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.360p ad=0.760p ps=9.36u pd=4.76u
xnandzn1 nandz dl nandstackz vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.700p ad=0.950p ps=11.36u pd=5.76u
xnandzn2 nandstackz enz vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.700p ad=0.950p ps=11.36u pd=5.76u
xdrivezp dacz nandz vddsel vdd sg13_lv_pmos w=14u l=0.13u ng=4 as=3.710p ad=2.660p ps=23.12u pd=15.52u
xdrivezn dacz nandz vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.020p ad=0.570p ps=7.36u pd=3.76u
xcomplementzp1 daczb dl vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2 as=1.700p ad=0.950p ps=11.36u pd=5.76u
xcomplementzp2 daczb enz vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2 as=1.700p ad=0.950p ps=11.36u pd=5.76u
xcomplementzn1 daczb dl complementstackz vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.040p ad=1.140p ps=13.36u pd=6.76u
xcomplementzn2 complementstackz enz vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.040p ad=1.140p ps=13.36u pd=6.76u

* SELECT N
* sized as select P
xnandnp1 nandn dl vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.360p ad=0.760p ps=9.36u pd=4.76u
xnandnp2 nandn enn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.360p ad=0.760p ps=9.36u pd=4.76u
xnandnn1 nandn dl nandstackn vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.700p ad=0.950p ps=11.36u pd=5.76u
xnandnn2 nandstackn enn vss vss sg13_lv_nmos w=5u l=0.13u ng=2 as=1.700p ad=0.950p ps=11.36u pd=5.76u
xdrivenp dacn nandn vddsel vdd sg13_lv_pmos w=14u l=0.13u ng=4 as=3.710p ad=2.660p ps=23.12u pd=15.52u
xdrivenn dacn nandn vss vss sg13_lv_nmos w=3u l=0.13u ng=2 as=1.020p ad=0.570p ps=7.36u pd=3.76u
xcomplementnp1 dacnb dl vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2 as=1.700p ad=0.950p ps=11.36u pd=5.76u
xcomplementnp2 dacnb enn vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2 as=1.700p ad=0.950p ps=11.36u pd=5.76u
xcomplementnn1 dacnb dl complementstackn vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.040p ad=1.140p ps=13.36u pd=6.76u
xcomplementnn2 complementstackn enn vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.040p ad=1.140p ps=13.36u pd=6.76u
.ends
