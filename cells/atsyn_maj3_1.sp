* atsyn_maj3_1 LVS schematic, Y = AB + BC + CA at X1 drive

.subckt atsyn_maj3_1 A B C Y VDD VSS

* mirror stage, yn = not (AB + BC + CA)
XMN0 na A VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMN1 na B VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMN2 yn C na VSS sg13_lv_nmos w=0.50u l=0.13u
XMN3 nb A VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMN4 yn B nb VSS sg13_lv_nmos w=0.50u l=0.13u
XMP0 pa A VDD VDD sg13_lv_pmos w=0.70u l=0.13u
XMP1 pa B VDD VDD sg13_lv_pmos w=0.70u l=0.13u
XMP2 yn C pa VDD sg13_lv_pmos w=0.70u l=0.13u
XMP3 pb A VDD VDD sg13_lv_pmos w=0.70u l=0.13u
XMP4 yn B pb VDD sg13_lv_pmos w=0.70u l=0.13u

* output inverter
XMN5 Y yn VSS VSS sg13_lv_nmos w=0.90u l=0.13u
XMP5 Y yn VDD VDD sg13_lv_pmos w=1.00u l=0.13u

.ends atsyn_maj3_1
