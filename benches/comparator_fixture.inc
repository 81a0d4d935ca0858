* each trial runs two decisions: one at the prior input, then one at the input under test
.param common=0.55 prior=0.105 difference=0.125 tapp=0.6125 tapn=0.4875 clocked=1 width=19.8n

* SUPPLIES
* the comparator has a supply of its own, so its current is measured apart from the load
vdd vdd 0 {vdd}
vcomparator vddcomp 0 {vdd}

* INPUT, 50 OHM A SIDE
* The input steps from prior to difference while the comparator is in reset.
vinp sourcep 0 pwl(0 {common+prior/2} 35n {common+prior/2} 35.2n {common+difference/2})
vinn sourcen 0 pwl(0 {common-prior/2} 35n {common-prior/2} 35.2n {common-difference/2})
rinp sourcep inp 50
rinn sourcen inn 50

* LADDER TAPS
* 4 kOhm tap impedance with an assumed 1 pF of local decoupling on each tap
vtapp tapsourcep 0 {tapp}
vtapn tapsourcen 0 {tapn}
rtapp tapsourcep refp 4k
rtapn tapsourcen refn 4k
ctapp refp 0 1p
ctapn refn 0 1p

* CLOCK
* inverted early sampling phase at 25 MHz: decisions at 10 ns and 50 ns
vclock clocksource 0 pulse(0 {clocked*vdd} 10n 200p 200p {width} 40n)
rclock clocksource clk 50

xcomparator inp inn refp refn clk above below vddcomp 0 comparator
