* model sampling: sampled noise of the sample-and-hold and of a stage, and the sample-and-hold switch resistance
.option reltol=1e-4

* SUPPLY AND LINES
* every switch of the tracking networks is held on, the flip switches off
vdd vdd 0 {vdd}
von on 0 {vdd}
voff off 0 0
vcmsource cmsource 0 0.55
rcm cmsource vcm 20
vcmisource cmisource 0 0.25
rcmi cmisource vcmi 20

* SAMPLE-AND-HOLD TRACKING, AS IN ITS SAMPLING PHASE
vshp shsourcep 0 0.55
vshn shsourcen 0 0.55
rshp shsourcep shinp 50
rshn shsourcen shinn 50
xshinp shinp shbotp on off 0 tgate_sh
xshinn shinn shbotn on off 0 tgate_sh
xshcaps shtopp shbotp shbotp shtopn shbotn shbotn 0 mdac_caps
xshsump shtopp vcmi on 0 nswitch
xshsumn shtopn vcmi on 0 nswitch
xshflipp shbotp vcm off on vdd 0 tgate
xshflipn shbotn vcm off on vdd 0 tgate
cshtopp shtopp 0 3f
cshtopn shtopn 0 3f
cshwellp shinp 0 25f
cshwelln shinn 0 25f
* differential voltage across the capacitors, which the top plates freeze
bshsampled shsampled 0 v = v(shbotp) - v(shtopp) - v(shbotn) + v(shtopn)

* STAGE TRACKING, FED BY THE PREVIOUS OUTPUT
* 50 ohm stands for the closed-loop output impedance of the previous OTA
vstp stsourcep 0 0.55
vstn stsourcen 0 0.55
rstp stsourcep stinp 50
rstn stsourcen stinn 50
xstcsp stinp stcsp on off vdd 0 tgate
xstcfp stinp stcfp on off vdd 0 tgate
xstcsn stinn stcsn on off vdd 0 tgate
xstcfn stinn stcfn on off vdd 0 tgate
xstcaps sttopp stcsp stcfp sttopn stcsn stcfn 0 mdac_caps
xstsump sttopp vcmi on 0 nswitch
xstsumn sttopn vcmi on 0 nswitch
xstflipp stcfp vcm off on vdd 0 tgate
xstflipn stcfn vcm off on vdd 0 tgate
cstoutp stinp 0 20f
cstoutn stinn 0 20f
csttopp sttopp 0 3f
csttopn sttopn 0 3f
bstsampled stsampled 0 v = (v(stcsp) + v(stcfp))/2 - v(sttopp) - (v(stcsn) + v(stcfn))/2 + v(sttopn)

* SWITCH RESISTANCE, 1 MV ACROSS
vswitcha switcha 0 0.55
vswitchb switchb 0 0.551
xswitch switcha switchb on off 0 tgate_sh

vnoise noiseinput 0 dc 0 ac 1
rnoise noiseinput 0 1k

.control
set num_threads=1
* vectors made here live in the const plot, where later lets update them
let sah_sampled_uv = 0
let stage_sampled_uv = 0
let index = 0
let ron = 0

* SAMPLED NOISE
* integrated from 1 kHz to 100 GHz, far past every pole of the tracking networks
noise v(shsampled) vnoise dec 10 1k 100g
let sah_sampled_uv = 1e6*onoise_total
noise v(stsampled) vnoise dec 10 1k 100g
let stage_sampled_uv = 1e6*onoise_total
print sah_sampled_uv stage_sampled_uv

* SWITCH RESISTANCE OVER THE SIGNAL RANGE
foreach level 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80
  alter vswitcha dc = $level
  alter vswitchb dc = $level+0.001
  op
  let ron = 0.001/(-i(vswitchb))
  echo "ron_$&index = $&ron"
  let index = index + 1
end
.endc
.end
