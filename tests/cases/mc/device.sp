* one NMOS and one PMOS at the smallest length, for the wrapper against the kit's own subcircuits
.subckt mc_nmos D G S B
XMN D G S B sg13_lv_nmos w=0.5u l=0.13u
.ends
.subckt mc_pmos D G S B
XMP D G S B sg13_lv_pmos w=0.7u l=0.13u
.ends
