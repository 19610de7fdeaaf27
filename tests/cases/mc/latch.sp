* clocked n-latch as in SSTC1(N): cross-coupled inverters on Q and QB, an input pair to a common node, one clocked device
.subckt mc_latch D DB CLK Q QB VDD VSS
XMP1 Q QB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMN1 Q QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMP2 QB Q VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMN2 QB Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMND QB D common VSS sg13_lv_nmos w=0.8u l=0.13u
XMNDB Q DB common VSS sg13_lv_nmos w=0.8u l=0.13u
XMCLK common CLK VSS VSS sg13_lv_nmos w=1.0u l=0.13u
.ends
