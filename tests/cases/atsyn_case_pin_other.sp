* inverter whose input pin is pre-routed under a Metal2 stub of its output; the router must refuse it
.subckt atsyn_case_pin_other A Y VDD VSS
XMP0 Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XMN0 Y A VSS VSS sg13_lv_nmos w=0.55u l=0.13u
.ends
