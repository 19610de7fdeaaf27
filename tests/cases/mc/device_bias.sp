* drain currents of mc_nmos and mc_pmos at three bias points each
Vnd1 nd1 0 0.1
Vng1 ng1 0 0.6
Vnd2 nd2 0 1.2
Vng2 ng2 0 0.9
Vnd3 nd3 0 0.6
Vng3 ng3 0 1.2
Xn1 nd1 ng1 0 0 mc_nmos
Xn2 nd2 ng2 0 0 mc_nmos
Xn3 nd3 ng3 0 0 mc_nmos

Vsupply vdd 0 1.2
Vpd1 pd1 0 1.1
Vpg1 pg1 0 0.6
Vpd2 pd2 0 0
Vpg2 pg2 0 0.3
Vpd3 pd3 0 0.6
Vpg3 pg3 0 0
Xp1 pd1 pg1 vdd vdd mc_pmos
Xp2 pd2 pg2 vdd vdd mc_pmos
Xp3 pd3 pg3 vdd vdd mc_pmos

.tran 0.1n 1n
.meas tran n_linear find i(vnd1) at=0.5n
.meas tran n_saturated find i(vnd2) at=0.5n
.meas tran n_strong find i(vnd3) at=0.5n
.meas tran p_linear find i(vpd1) at=0.5n
.meas tran p_saturated find i(vpd2) at=0.5n
.meas tran p_strong find i(vpd3) at=0.5n
.end
