* mc_latch capture: D = 0 on the first clock pulse, then D = 1 on the second, Q and QB read at fixed times
Vpower vdd 0 {vdd}
Vground vss 0 0
Vclock clk 0 pwl(0 0 1n 0 1.1n {vdd} 2n {vdd} 2.1n 0 4n 0 4.1n {vdd} 5n {vdd} 5.1n 0)
Vdata d 0 pwl(0 0 2.5n 0 2.6n {vdd})
Vdata_bar db 0 pwl(0 {vdd} 2.5n {vdd} 2.6n 0)
Xlatch d db clk q qb vdd vss mc_latch
Cq q 0 2f
Cqb qb 0 2f
.ic v(q)=1 v(qb)=0

.tran 10p 7n
.meas tran q_first find v(q) at=3n
.meas tran qb_first find v(qb) at=3n
.meas tran q_second find v(q) at=6n
.meas tran qb_second find v(qb) at=6n
.meas tran captured param='(q_first < 0.1*vdd) && (qb_first > 0.9*vdd) && (q_second > 0.9*vdd) && (qb_second < 0.1*vdd) ? 1 : 0'
.meas tran clk_to_q trig v(clk) val='0.5*vdd' rise=2 targ v(q) val='0.5*vdd' rise=1
.end
