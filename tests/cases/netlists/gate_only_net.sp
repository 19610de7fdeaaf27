* the inverter's input en is no port and only gates see it
.subckt gate_only_net Y VDD VSS
XMP0 Y en VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XMN0 Y en VSS VSS sg13_lv_nmos w=0.55u l=0.13u
.ends
