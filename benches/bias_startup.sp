* bias start-up from power-down, with the mirror-gate load
.option reltol=1e-4 method=gear

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vrn vrn_src 0 0.30
rrn vrn_src vrefn 20

* POWER-DOWN RELEASE AT 100 NS
vpd pd_src 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
rpd pd_src pd 50
vpdb pdb_src 0 pwl(0 0 100n 0 100.2n {vdd})
rpdb pdb_src pdb 50

* DEVICES UNDER TEST
xbias vbp vbn ready pd pdb vdd 0 bias
xvcmi vcmi vrefn pdb 0 vcmi_gen

* MIRROR-GATE LOAD
* 4.2 mA of mirrors on vbp (7.4 pF) and 0.7 mA on vbn (0.6 pF) at tt, from their own supply
vdl dl 0 0.6
xlp dl vbp vddl vddl sg13_lv_pmos w=840u l=1u ng=84 as=162.600p ad=159.600p ps=892.52u pd=871.92u
xln dl vbn 0 0 sg13_lv_nmos w=70u l=1u ng=14 as=14.800p ad=13.300p ps=85.92u pd=75.32u

* UNIT MIRRORS
vmp mp 0 0.6
xmp mp vbp vddl vddl sg13_lv_pmos w=2u l=1u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u
vmn mn 0 0.6
xmn mn vbn 0 0 sg13_lv_nmos w=1u l=1u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

* SUMMING NODES HELD IN THE WAKE WINDOW
xcs1 vcmi 0 cap_cmim w=18.26u l=18.26u
xcs2 vcmi 0 cap_cmim w=18.26u l=18.26u
xcs3 vcmi 0 cap_cmim w=18.26u l=18.26u
xcs4 vcmi 0 cap_cmim w=18.26u l=18.26u
xcs5 vcmi 0 cap_cmim w=18.26u l=18.26u
xcs6 vcmi 0 cap_cmim w=18.26u l=18.26u
xcs7 vcmi 0 cap_cmim w=18.26u l=18.26u
xcs8 vcmi 0 cap_cmim w=18.26u l=18.26u
xcs9 vcmi 0 cap_cmim w=18.26u l=18.26u
xcs10 vcmi 0 cap_cmim w=18.26u l=18.26u
xcs11 vcmi 0 cap_cmim w=18.26u l=18.26u
xcs12 vcmi 0 cap_cmim w=18.26u l=18.26u
xcs13 vcmi 0 cap_cmim w=18.26u l=18.26u
xcs14 vcmi 0 cap_cmim w=18.26u l=18.26u

.save i(vmp) i(vmn) v(ready) v(vcmi) i(vdd)

.control
set num_threads=1
tran 0.1n 1.3u
let release = 100.1e-9

* final values over the last 100 ns
let ip = i(vmp)
let in = -i(vmn)
meas tran ip_final avg ip from=1.2u to=1.3u
meas tran in_final avg in from=1.2u to=1.3u
meas tran vcmi_final avg v(vcmi) from=1.2u to=1.3u
meas tran idd_final avg i(vdd) from=1.2u to=1.3u

* last time each current was outside 2 % of final
let err_p = abs(ip/ip_final - 1)
let err_n = abs(in/in_final - 1)
let err_v = abs(v(vcmi) - vcmi_final)
meas tran t_p when err_p=0.02 cross=last
meas tran t_n when err_n=0.02 cross=last
meas tran t_v when err_v=0.01 cross=last
meas tran t_flag when v(ready)=0.5 rise=1

let ready_ns = (max(t_p, t_n) - release)*1e9
let flag_ns = (t_flag - release)*1e9
let vcmi_ns = (t_v - release)*1e9
let iref_ua = ip_final*1e6
let vcmi_v = vcmi_final
let idd_ua = -idd_final*1e6
let flag_early = 0
if t_flag < max(t_p, t_n)
  let flag_early = 1
end
print ready_ns flag_ns vcmi_ns iref_ua vcmi_v flag_early idd_ua
.endc
.end
