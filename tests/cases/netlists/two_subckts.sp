* two subcircuits in one file, so a read must name the one it wants
.subckt first A Y VDD VSS
XMP0 Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XMN0 Y A VSS VSS sg13_lv_nmos w=0.55u l=0.13u
.ends

.subckt second A Y VDD VSS
XMP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
