* capture_dfsstc: atsyn_dfsstc_1 captures 0, 1, 0, 1 and 0 at 500 MHz

* defaults for a run by hand, as signoff sets vdd for each corner
.param vdd=1.2
.param slew=0.0966n
.param ramp={slew/0.6}
.param load=23.4f
.param after_hold=0.2n

* supplies
Vpower vdd 0 {vdd}
Vground vss 0 0

* clock, rising at 1, 3, 5, 7 and 9 ns
Vclock clk 0 pulse(0 {vdd} {1n-ramp/2} {ramp} {ramp} {1n-ramp} 2n)

* D changes half a period before the edges at 3 and 5 ns, and just after the hold time of the edges at 5 and 7 ns
Vdata d 0 pwl(0 0 {2n-ramp/2} 0 {2n+ramp/2} {vdd} {4n-ramp/2} {vdd} {4n+ramp/2} 0
+ {5n+after_hold-ramp/2} 0 {5n+after_hold+ramp/2} {vdd} {7n+after_hold-ramp/2} {vdd} {7n+after_hold+ramp/2} 0)

Xdut d clk q qn vdd vss atsyn_dfsstc_1
Cq q 0 {load}
Cqn qn 0 {load}

.tran 1p 10.2n 0 5p

* levels half a period after each edge
.meas tran q1 find v(q) at=2n
.meas tran qn1 find v(qn) at=2n
.meas tran q2 find v(q) at=4n
.meas tran qn2 find v(qn) at=4n
.meas tran q3 find v(q) at=6n
.meas tran qn3 find v(qn) at=6n
.meas tran q4 find v(q) at=8n
.meas tran qn4 find v(qn) at=8n
.meas tran q5 find v(q) at=10n
.meas tran qn5 find v(qn) at=10n

* levels just before each edge from the second on, which must be the previous capture's
.meas tran q_before2 find v(q) at=2.9n
.meas tran qn_before2 find v(qn) at=2.9n
.meas tran q_before3 find v(q) at=4.9n
.meas tran qn_before3 find v(qn) at=4.9n
.meas tran q_before4 find v(q) at=6.9n
.meas tran qn_before4 find v(qn) at=6.9n
.meas tran q_before5 find v(q) at=8.9n
.meas tran qn_before5 find v(qn) at=8.9n

* one flag a run: Q and QN within 10 % of the right rails at all nine times
.meas tran captured param='(q1 < 0.1*vdd && qn1 > 0.9*vdd
+ && q_before2 < 0.1*vdd && qn_before2 > 0.9*vdd && q2 > 0.9*vdd && qn2 < 0.1*vdd
+ && q_before3 > 0.9*vdd && qn_before3 < 0.1*vdd && q3 < 0.1*vdd && qn3 > 0.9*vdd
+ && q_before4 < 0.1*vdd && qn_before4 > 0.9*vdd && q4 > 0.9*vdd && qn4 < 0.1*vdd
+ && q_before5 > 0.9*vdd && qn_before5 < 0.1*vdd && q5 < 0.1*vdd && qn5 > 0.9*vdd) ? 1 : 0'

* clock to Q, 50 % to 50 %; a latch that never flips has none
.meas tran rise_delay trig v(clk) val='vdd/2' td=2.5n rise=1 targ v(q) val='vdd/2' td=2.5n rise=1
.meas tran fall_delay trig v(clk) val='vdd/2' td=4.5n rise=1 targ v(q) val='vdd/2' td=4.5n fall=1
.meas tran rise_after_hold_delay trig v(clk) val='vdd/2' td=6.5n rise=1 targ v(q) val='vdd/2' td=6.5n rise=1
.meas tran fall_after_hold_delay trig v(clk) val='vdd/2' td=8.5n rise=1 targ v(q) val='vdd/2' td=8.5n fall=1
.meas tran clk_to_q_rise_ps param='rise_delay*1e12'
.meas tran clk_to_q_fall_ps param='fall_delay*1e12'
.meas tran clk_to_q_rise_after_hold_ps param='rise_after_hold_delay*1e12'
.meas tran clk_to_q_fall_after_hold_ps param='fall_after_hold_delay*1e12'
* ngspice's max() passes over a failed first argument, so the zero-weighted sum makes one failed edge fail this too
.meas tran clk_to_q_ps param='(max(max(rise_delay, fall_delay), max(rise_after_hold_delay, fall_after_hold_delay))
+ + 0*(rise_delay + fall_delay + rise_after_hold_delay + fall_after_hold_delay))*1e12'

.end
