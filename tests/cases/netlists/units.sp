* a three-input NOR whose N widths are one value written as 0.5u, 500n and 5e-7
.subckt units A B C Y VDD VSS
XMP0 p1 A VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XMP1 p2 B p1 VDD sg13_lv_pmos w=1.2u l=0.13u
XMP2 Y C p2 VDD sg13_lv_pmos w=1.2u l=0.13u
XMN0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMN1 Y B VSS VSS sg13_lv_nmos w=500n l=130n
XMN2 Y C VSS VSS sg13_lv_nmos w=5e-7 l=1.3e-7
.ends
