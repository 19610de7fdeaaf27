* a P pull-up and an N pull-down with different gates whose Activ leave exactly the room of a split column
.subckt split_edge A B Y VDD VSS
XMP0 Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XMN0 Y B VSS VSS sg13_lv_nmos w=0.64u l=0.13u
.ends
