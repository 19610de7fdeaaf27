* atsyn_fa_1 LVS schematic, S = A xor B xor CI and CO = AB + B CI + CI A at X1 drive

.subckt atsyn_fa_1 A B CI S CO VDD VSS

* carry stage, con = not (AB + CI (A + B))
XMN0 na A VSS VSS sg13_lv_nmos w=0.35u l=0.13u
XMN1 na B VSS VSS sg13_lv_nmos w=0.35u l=0.13u
XMN2 con CI na VSS sg13_lv_nmos w=0.35u l=0.13u
XMN3 nb A VSS VSS sg13_lv_nmos w=0.35u l=0.13u
XMN4 con B nb VSS sg13_lv_nmos w=0.35u l=0.13u
XMP0 pa A VDD VDD sg13_lv_pmos w=0.67u l=0.13u
XMP1 pa B VDD VDD sg13_lv_pmos w=0.67u l=0.13u
XMP2 con CI pa VDD sg13_lv_pmos w=0.67u l=0.13u
XMP3 pb A VDD VDD sg13_lv_pmos w=0.67u l=0.13u
XMP4 con B pb VDD sg13_lv_pmos w=0.67u l=0.13u

* sum stage, sn = not (A B CI + con (A + B + CI))
XMN5 nc A VSS VSS sg13_lv_nmos w=0.35u l=0.13u
XMN6 nc B VSS VSS sg13_lv_nmos w=0.35u l=0.13u
XMN7 nc CI VSS VSS sg13_lv_nmos w=0.35u l=0.13u
XMN8 sn con nc VSS sg13_lv_nmos w=0.35u l=0.13u
XMN9 nd A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMN10 ne B nd VSS sg13_lv_nmos w=0.30u l=0.13u
XMN11 sn CI ne VSS sg13_lv_nmos w=0.30u l=0.13u
XMP5 pc A VDD VDD sg13_lv_pmos w=0.72u l=0.13u
XMP6 pc B VDD VDD sg13_lv_pmos w=0.72u l=0.13u
XMP7 pc CI VDD VDD sg13_lv_pmos w=0.72u l=0.13u
XMP8 sn con pc VDD sg13_lv_pmos w=0.72u l=0.13u
XMP9 pd A VDD VDD sg13_lv_pmos w=0.52u l=0.13u
XMP10 pe B pd VDD sg13_lv_pmos w=0.52u l=0.13u
XMP11 sn CI pe VDD sg13_lv_pmos w=0.52u l=0.13u

* output inverters
XMN12 CO con VSS VSS sg13_lv_nmos w=0.59u l=0.13u
XMP12 CO con VDD VDD sg13_lv_pmos w=1.02u l=0.13u
XMN13 S sn VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XMP13 S sn VDD VDD sg13_lv_pmos w=1.22u l=0.13u

.ends atsyn_fa_1
