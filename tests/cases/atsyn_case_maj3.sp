* mirror majority gate with an output inverter at X1, Y = AB + BC + CA
.subckt atsyn_case_maj3 A B C Y VDD VSS
XMP0 pa A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XMP1 pa B VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XMP2 yn C pa VDD sg13_lv_pmos w=0.84u l=0.13u
XMP3 pb A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XMP4 yn B pb VDD sg13_lv_pmos w=0.84u l=0.13u
XMN0 na A VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XMN1 na B VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XMN2 yn C na VSS sg13_lv_nmos w=0.55u l=0.13u
XMN3 nb A VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XMN4 yn B nb VSS sg13_lv_nmos w=0.55u l=0.13u
XMP5 Y yn VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMN5 Y yn VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
