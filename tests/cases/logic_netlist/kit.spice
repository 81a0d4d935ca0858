* kit cells in the order of the kit's SPICE, with made-up devices
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
XN0 Q net1 VSS VSS sg13_lv_nmos w=740n l=130n
XP0 Q net1 VDD VDD sg13_lv_pmos w=1.12u l=130n
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740n l=130n
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130n
.ends
.subckt sg13g2_buf_1 X A VDD VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=550n l=130n
XN1 X net1 VSS VSS sg13_lv_nmos w=740n l=130n
XP1 X net1 VDD VDD sg13_lv_pmos w=1.12u l=130n
XP0 net1 A VDD VDD sg13_lv_pmos w=840n l=130n
.ends
.subckt sg13g2_buf_4 X A VDD VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=550n l=130n
XN1 X net1 VSS VSS sg13_lv_nmos w=2.96u l=130n ng=4
XP1 X net1 VDD VDD sg13_lv_pmos w=4.48u l=130n ng=4
+ ad=0 as=0
XP0 net1 A VDD VDD sg13_lv_pmos w=840n l=130n
.ends
.subckt sg13g2_tielo L_LO VDD VSS
XN0 L_LO net1 VSS VSS sg13_lv_nmos w=300n l=130n
XP0 net1 net1 VDD VDD sg13_lv_pmos w=300n l=130n
.ends
.subckt sg13g2_decap_4 VDD VSS
XN0 VSS VDD VSS VSS sg13_lv_nmos w=420n l=1u
XP0 VDD VSS VDD VDD sg13_lv_pmos w=1u l=1u
.ends
* fill cells hold no device
.subckt sg13g2_fill_1 VDD VSS
.ends
.subckt sg13g2_fill_2 VDD VSS
.ends
