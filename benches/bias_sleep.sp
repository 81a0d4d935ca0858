* power-down current of bias, vcmi_gen and ladder
.option reltol=1e-4 method=gear

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vrp vrp_src 0 0.80
rrp vrp_src vrefp 20
vrn vrn_src 0 0.30
rrn vrn_src vrefn 20

* POWER-DOWN HELD
vpd pd_src 0 {vdd}
rpd pd_src pd 50
vpdb pdb_src 0 0
rpdb pdb_src pdb 50

* DEVICES UNDER TEST
xbias vbp vbn ready pd pdb vdd 0 bias
xvcmi vcmi vrefn pdb 0 vcmi_gen
xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 pdb vdd 0 ladder

* MIRROR-GATE LOAD, FROM ITS OWN SUPPLY
vdl dl 0 0.6
xlp dl vbp vddl vddl sg13_lv_pmos w=840u l=1u ng=84 as=162.600p ad=159.600p ps=892.52u pd=871.92u
xln dl vbn 0 0 sg13_lv_nmos w=70u l=1u ng=14 as=14.800p ad=13.300p ps=85.92u pd=75.32u

.save i(vdd) i(vrp) i(vrn) v(ready)

.control
set num_threads=1
tran 1n 2u
meas tran i_vdd avg i(vdd) from=1u to=2u
meas tran i_vrefp avg i(vrp) from=1u to=2u
meas tran i_vrefn avg i(vrn) from=1u to=2u
meas tran ready_max max v(ready) from=1u to=2u
let bias_pd_na = abs(i_vdd)*1e9
let ladder_pd_na = abs(i_vrefp)*1e9
let vrefn_pd_na = abs(i_vrefn)*1e9
let idd_pd_ua = (abs(i_vdd) + abs(i_vrefp) + abs(i_vrefn))*1e6
print idd_pd_ua bias_pd_na ladder_pd_na vrefn_pd_na ready_max
.endc
.end
