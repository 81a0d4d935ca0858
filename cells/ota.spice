.subckt ota inp inn outp outn vcm vbp vbn pha phab phr phrb rst rstb wake wakeb pd pdb vdd vss
* Every current is a copy of vbp, so vbn is not used.

* FIRST STAGE
* tail 8 Iu (80 uA), a vbp mirror at the reference length
xtail tail vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.240p ad=3.040p ps=26.12u pd=17.52u
* input pair in its own well, tied to the tail, to keep the tail out of triode at 1.08 V
* 40u/0.3u: gm/Id near 17 at 38 uA, and about 60 fF of gate for a feedback factor near 0.43
xinp firstp inp tail tail sg13_lv_pmos w=40u l=0.3u ng=8 as=9.100p ad=7.600p ps=53.64u pd=43.04u
xinn firstn inn tail tail sg13_lv_pmos w=40u l=0.3u ng=8 as=9.100p ad=7.600p ps=53.64u pd=43.04u
* cascoded loads at the current density of the second-stage drivers, so that current is
* a fixed multiple of the tail at every corner and the cascode bias tracks both.
* 11u in place of 8u sets that multiple near 4.5 (about 230 uA a side), because the high-side
* sources at +0.21 V a side on 1.08 V need the lower current to stay out of triode. At 12u
* the second stage was too slow for the sample-and-hold loop (61.5 deg at the fast corner).
xloadp loadfootp loadgate vss vss sg13_lv_nmos w=11u l=0.3u ng=2 as=3.740p ad=2.090p ps=23.36u pd=11.76u
xloadn loadfootn loadgate vss vss sg13_lv_nmos w=11u l=0.3u ng=2 as=3.740p ad=2.090p ps=23.36u pd=11.76u
xloadcascp firstp cascbias loadfootp vss sg13_lv_nmos w=11u l=0.3u ng=2 as=3.740p ad=2.090p ps=23.36u pd=11.76u
xloadcascn firstn cascbias loadfootn vss sg13_lv_nmos w=11u l=0.3u ng=2 as=3.740p ad=2.090p ps=23.36u pd=11.76u

* FIRST-STAGE COMMON MODE
* About 150 kOhm each, which loads the first stage less than the input pair does.
* The load gates follow the mean of the first-stage outputs, so the loads are diodes for
* the common mode only. The bypass capacitors keep that local loop fast.
xsensep firstp loadgate vss rppd w=0.5u l=290u
xsensen firstn loadgate vss rppd w=0.5u l=290u
xbypassp firstp loadgate cap_cmim w=5.8u l=5.8u
xbypassn firstn loadgate cap_cmim w=5.8u l=5.8u

* SECOND STAGE
* drivers and cascodes 50u/0.3u at about 230 uA; the cascode lifts the NMOS output resistance,
* which is too low at any length in this process for 60 dB from two plain stages
xdrivep cascp firstp vss vss sg13_lv_nmos w=50u l=0.3u ng=8 as=11.375p ad=9.500p ps=66.14u pd=53.04u
xdriven cascn firstn vss vss sg13_lv_nmos w=50u l=0.3u ng=8 as=11.375p ad=9.500p ps=66.14u pd=53.04u
xcascp outp cascbias cascp vss sg13_lv_nmos w=50u l=0.3u ng=8 as=11.375p ad=9.500p ps=66.14u pd=53.04u
xcascn outn cascbias cascn vss sg13_lv_nmos w=50u l=0.3u ng=8 as=11.375p ad=9.500p ps=66.14u pd=53.04u
* 120u/0.75u current sources driven by the CMFB. At +0.21 V a side on 1.08 V, ff, 85 C they
* have 0.32 V across them, where 90u/1u came out of saturation (58.7 dB at +-0.42 V). The
* shorter length gives more W/L for the same 90 um2 of gate on the control node, since
* more gate there made the common mode converge too slowly.
xsourcep outp ctrl vdd vdd sg13_lv_pmos w=120u l=0.75u ng=16 as=25.050p ad=22.800p ps=141.68u pd=126.08u
xsourcen outn ctrl vdd vdd sg13_lv_pmos w=120u l=0.75u ng=16 as=25.050p ad=22.800p ps=141.68u pd=126.08u

* COMPENSATION
* 384 fF sets the unity-gain frequency near 270 MHz with 640 uS of input gm. It is sized
* for the sample-and-hold, whose feedback factor near 0.86 crosses over at about twice
* the MDAC's frequency; 265 fF left it 53 deg of margin at the fast corner.
* About 1.6 kOhm puts the zero in the left half-plane, which adds phase margin.
xzerop outp millerp vss rppd w=2u l=12u
xzeron outn millern vss rppd w=2u l=12u
xmillerp millerp firstp cap_cmim w=16u l=16u
xmillern millern firstn cap_cmim w=16u l=16u

* CASCODE BIAS
* diode near the cascode current density plus 10 uA across 12 kOhm, so the drivers and
* the first-stage loads keep about 0.15 V across them. At 18 kOhm the low-side output
* cascode had 0.13 V against 0.20 V of saturation at a residue of 0.37 V on the fast corner.
* 15 kOhm suited the drivers at 275 uA; at the lower current of the 11u loads it left the
* low-side output cascode and the load cascodes in triode at 0.34 V (ff, 85 C, 1.08 V).
xbiassource cascbias vbp vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u
xbiasdiode cascbias cascbias biasfoot vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u
xbiasfoot biasfoot vss vss rppd w=0.5u l=23.2u

* CMFB REFERENCE
* one eighth of a second-stage half, so its PMOS gate is the control voltage that
* gives vcm at the output whatever the corner; the CMFB capacitors are referred to it
xreplicadrive replicacasc loadgate vss vss sg13_lv_nmos w=6.25u l=0.3u ng=1 as=2.125p ad=2.125p ps=13.18u pd=13.18u
xreplicacasc replica cascbias replicacasc vss sg13_lv_nmos w=6.25u l=0.3u ng=1 as=2.125p ad=2.125p ps=13.18u pd=13.18u
xreplicasource replica replica vdd vdd sg13_lv_pmos w=15u l=0.75u ng=2 as=5.100p ad=2.850p ps=31.36u pd=15.76u

* SWITCHED-CAPACITOR CMFB
* 50 fF each, with small L = 0.3u switches for the same reason as the tgate cell.
* The refresh capacitors are charged by whichever of pha and phr closes during the
* wake window, so the clocks must run in it.
xsensecapp outp ctrl cap_cmim w=5.8u l=5.8u
xsensecapn outn ctrl cap_cmim w=5.8u l=5.8u
xrefreshcapp refreshtopp refreshbotp cap_cmim w=5.8u l=5.8u
xrefreshcapn refreshtopn refreshbotn cap_cmim w=5.8u l=5.8u
* refresh phase: between vcm and the replica voltage
xrtopnp refreshtopp phr vcm vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
xrtoppp refreshtopp phrb vcm vdd sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.510p ad=0.510p ps=3.68u pd=3.68u
xrtopnn refreshtopn phr vcm vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
xrtoppn refreshtopn phrb vcm vdd sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.510p ad=0.510p ps=3.68u pd=3.68u
xrbotnp refreshbotp phr replica vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
xrbotpp refreshbotp phrb replica vdd sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.510p ad=0.510p ps=3.68u pd=3.68u
xrbotnn refreshbotn phr replica vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
xrbotpn refreshbotn phrb replica vdd sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.510p ad=0.510p ps=3.68u pd=3.68u
* amplify phase: across the outputs and the control node
xatopnp refreshtopp pha outp vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
xatoppp refreshtopp phab outp vdd sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.510p ad=0.510p ps=3.68u pd=3.68u
xatopnn refreshtopn pha outn vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
xatoppn refreshtopn phab outn vdd sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.510p ad=0.510p ps=3.68u pd=3.68u
xabotnp refreshbotp pha ctrl vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
xabotpp refreshbotp phab ctrl vdd sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.510p ad=0.510p ps=3.68u pd=3.68u
xabotnn refreshbotn pha ctrl vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
xabotpn refreshbotn phab ctrl vdd sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.510p ad=0.510p ps=3.68u pd=3.68u

* OUTPUT RESET AND WAKE
* FIRST-STAGE EQUALISER
* Shorts the first-stage outputs with the output tie. Without it the Miller capacitors
* leave the previous residue on them, and the input pair's gate charge carries it into
* the next sample (about 1.4 % of the previous residue). L = 0.5u for its lower
* threshold, since the outputs sit near 0.5 V and 0.13u barely conducts at the slow corner.
xequal firstp rst firstn vss sg13_lv_nmos w=3u l=0.5u ng=1 as=1.020p ad=1.020p ps=6.68u pd=6.68u

* a third of the MDAC tgate: the outputs only need to reach vcm within the idle phase
xresetnp outp rst vcm vss sg13_lv_nmos w=4u l=0.3u ng=2 as=1.360p ad=0.760p ps=9.36u pd=4.76u
xresetpp outp rstb vcm vdd sg13_lv_pmos w=6u l=0.3u ng=2 as=2.040p ad=1.140p ps=13.36u pd=6.76u
xresetnn outn rst vcm vss sg13_lv_nmos w=4u l=0.3u ng=2 as=1.360p ad=0.760p ps=9.36u pd=4.76u
xresetpn outn rstb vcm vdd sg13_lv_pmos w=6u l=0.3u ng=2 as=2.040p ad=1.140p ps=13.36u pd=6.76u
xwaken ctrl wake replica vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
xwakep ctrl wakeb replica vdd sg13_lv_pmos w=1.5u l=0.3u ng=1 as=0.510p ad=0.510p ps=3.68u pd=3.68u

* POWER-DOWN CLAMPS
* Every path from vdd holds an off PMOS with its gate at vdd, which leaks far less than
* a long NMOS in this process. The vcm pin leaks through the reset switches alone.
xclampfirstp firstp pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
xclampfirstn firstn pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
xclampcasc cascbias pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
xclampctrl ctrl pdb vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
xclampreplica replica pdb vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
.ends
