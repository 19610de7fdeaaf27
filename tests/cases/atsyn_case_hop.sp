* inverter whose input is pre-routed from its gate on track 4 through one Metal2 pitch to a pin on track 3
.subckt atsyn_case_hop A Y VDD VSS
XMP0 Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XMN0 Y A VSS VSS sg13_lv_nmos w=0.55u l=0.13u
.ends
