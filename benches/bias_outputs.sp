* bias_outputs: currents of the bias cell's two output diodes, which the stage_alone bench copies
vdda vdda 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}
xbias vbp vbn ready pd pdb vdda 0 bias
* the start-up latch has a second, unpowered state that an operating point can fall into
.nodeset v(xbias.kq)={vdd} v(xbias.kqn)=0 v(xbias.gs)={vdd} v(xbias.gd)={vdd} v(xbias.ok)={vdd}
.control
set num_threads=1
op
let ibn_ua = 1e6*abs(@n.xbias.xdn.nsg13_lv_nmos[ids])
let ibp_ua = 1e6*abs(@n.xbias.xdp.nsg13_lv_pmos[ids])
print v(ready) ibn_ua ibp_ua
.endc
.end
