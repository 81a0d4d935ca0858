* vcmi disturbance by the sampling phases
.option reltol=1e-4 method=gear

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vrn vrn_src 0 0.30
rrn vrn_src vrefn 20
vpdb pdb vdd 0

xvcmi vcmi vrefn pdb 0 vcmi_gen

* TWO-PHASE CLOCK, SWITCHING FROM 200 NS
vphi1 phi1_src 0 pulse(0 {vdd} 200n 0.2n 0.2n 19n 40n)
rphi1 phi1_src phi1 50
vphi2 phi2_src 0 pulse(0 {vdd} 220n 0.2n 0.2n 19n 40n)
rphi2 phi2_src phi2 50

* SUMMING NODES
* Each node returns from its amplify phase 25 mV above vcmi, all in the same direction,
* so every sampling phase takes 87.5 fC and the train is a worst-case DC load.
vpre pre 0 0.275
vinit init 0 pwl(0 {vdd} 190n {vdd} 190.2n 0)
.model reset sw vt=0.6 vh=0.1 ron=500 roff=1e12
.subckt sumnode line en reset_en pre init vss
xsw line node en vss nswitch
xc node vss cap_cmim w=18.26u l=18.26u
sreset node pre reset_en vss reset
sinit node pre init vss reset
.ends
xa1 vcmi phi1 phi2 pre init 0 sumnode
xa2 vcmi phi1 phi2 pre init 0 sumnode
xa3 vcmi phi1 phi2 pre init 0 sumnode
xa4 vcmi phi1 phi2 pre init 0 sumnode
xa5 vcmi phi1 phi2 pre init 0 sumnode
xa6 vcmi phi1 phi2 pre init 0 sumnode
xa7 vcmi phi1 phi2 pre init 0 sumnode
xb1 vcmi phi2 phi1 pre init 0 sumnode
xb2 vcmi phi2 phi1 pre init 0 sumnode
xb3 vcmi phi2 phi1 pre init 0 sumnode
xb4 vcmi phi2 phi1 pre init 0 sumnode
xb5 vcmi phi2 phi1 pre init 0 sumnode
xb6 vcmi phi2 phi1 pre init 0 sumnode
xb7 vcmi phi2 phi1 pre init 0 sumnode

.include $ROOT/cells/nswitch.spice

.save v(vcmi)

.control
set num_threads=1
tran 0.05n 1u
meas tran quiet avg v(vcmi) from=150n to=200n
let dev = abs(v(vcmi) - quiet)
meas tran step max dev from=199n to=220n
meas tran train max dev from=199n to=1u
let vcmi_quiet_v = quiet
let vcmi_step_mv = step*1e3
let vcmi_train_mv = train*1e3
print vcmi_quiet_v vcmi_step_mv vcmi_train_mv
.endc
.end
