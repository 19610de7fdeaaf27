* matched pair offset: gate-source voltages of two diode-connected devices at equal currents
* Both sizes have the same W/L, so 1 uA puts them at the same current density.
Xpair g1 g2 0 mc_pair
Ione 0 g1 1u
Itwo 0 g2 1u

.tran 0.1n 1n
.meas tran vgs_one find v(g1) at=0.5n
.meas tran vgs_two find v(g2) at=0.5n
.meas tran offset param='vgs_one-vgs_two'
.end
