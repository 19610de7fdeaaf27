* falling_edge_dfsstc: D toggles with the falling CLK edge, half a period before each store of atsyn_dfsstc_1

* defaults for a run by hand; signoff sets vdd, and the spec row sets setup to the slow Liberty's setup of a
* falling D at 0.0186 ns on both pins
.param vdd=1.08
.param slew=0.0186n
.param ramp={slew/0.6}
.param load=23.4f
.param setup=606p
* the clock runs with D at the setup time plus 50 ps, and the reference copy at 4 ns
.param period={2*setup+100p}
.param slow=4n

* supplies
Vpower vdd 0 {vdd}
Vground vss 0 0

* Each copy: CLK rises at 1 ns and every period after, with a 50 % duty cycle. D starts low and toggles with
* each falling edge, so the edges from the second on store 1, 0, 1, 0 and 1.
Vclock clk 0 pwl(0 0
+ {1n-ramp/2} 0 {1n+ramp/2} {vdd} {1n+period/2-ramp/2} {vdd} {1n+period/2+ramp/2} 0
+ {1n+period-ramp/2} 0 {1n+period+ramp/2} {vdd} {1n+1.5*period-ramp/2} {vdd} {1n+1.5*period+ramp/2} 0
+ {1n+2*period-ramp/2} 0 {1n+2*period+ramp/2} {vdd} {1n+2.5*period-ramp/2} {vdd} {1n+2.5*period+ramp/2} 0
+ {1n+3*period-ramp/2} 0 {1n+3*period+ramp/2} {vdd} {1n+3.5*period-ramp/2} {vdd} {1n+3.5*period+ramp/2} 0
+ {1n+4*period-ramp/2} 0 {1n+4*period+ramp/2} {vdd} {1n+4.5*period-ramp/2} {vdd} {1n+4.5*period+ramp/2} 0
+ {1n+5*period-ramp/2} 0 {1n+5*period+ramp/2} {vdd})
Vdata d 0 pwl(0 0
+ {1n+0.5*period-ramp/2} 0 {1n+0.5*period+ramp/2} {vdd} {1n+1.5*period-ramp/2} {vdd} {1n+1.5*period+ramp/2} 0
+ {1n+2.5*period-ramp/2} 0 {1n+2.5*period+ramp/2} {vdd} {1n+3.5*period-ramp/2} {vdd} {1n+3.5*period+ramp/2} 0
+ {1n+4.5*period-ramp/2} 0 {1n+4.5*period+ramp/2} {vdd})
Xdut d clk q qn vdd vss atsyn_dfsstc_1
Cq q 0 {load}
Cqn qn 0 {load}

Vclock_slow clk_slow 0 pwl(0 0
+ {1n-ramp/2} 0 {1n+ramp/2} {vdd} {1n+slow/2-ramp/2} {vdd} {1n+slow/2+ramp/2} 0
+ {1n+slow-ramp/2} 0 {1n+slow+ramp/2} {vdd} {1n+1.5*slow-ramp/2} {vdd} {1n+1.5*slow+ramp/2} 0
+ {1n+2*slow-ramp/2} 0 {1n+2*slow+ramp/2} {vdd} {1n+2.5*slow-ramp/2} {vdd} {1n+2.5*slow+ramp/2} 0
+ {1n+3*slow-ramp/2} 0 {1n+3*slow+ramp/2} {vdd} {1n+3.5*slow-ramp/2} {vdd} {1n+3.5*slow+ramp/2} 0
+ {1n+4*slow-ramp/2} 0 {1n+4*slow+ramp/2} {vdd} {1n+4.5*slow-ramp/2} {vdd} {1n+4.5*slow+ramp/2} 0
+ {1n+5*slow-ramp/2} 0 {1n+5*slow+ramp/2} {vdd})
Vdata_slow d_slow 0 pwl(0 0
+ {1n+0.5*slow-ramp/2} 0 {1n+0.5*slow+ramp/2} {vdd} {1n+1.5*slow-ramp/2} {vdd} {1n+1.5*slow+ramp/2} 0
+ {1n+2.5*slow-ramp/2} 0 {1n+2.5*slow+ramp/2} {vdd} {1n+3.5*slow-ramp/2} {vdd} {1n+3.5*slow+ramp/2} 0
+ {1n+4.5*slow-ramp/2} 0 {1n+4.5*slow+ramp/2} {vdd})
Xref d_slow clk_slow q_slow qn_slow vdd vss atsyn_dfsstc_1
Cq_slow q_slow 0 {load}
Cqn_slow qn_slow 0 {load}

.tran 1p {1n+5*slow+1n} 0 5p

* the stores that take Q low, at the third and fifth edges, from a quarter period before each
.meas tran fall_2 trig v(clk) val='vdd/2' rise=1 td={1n+1.75*period} targ v(q) val='vdd/2' fall=1 td={1n+1.75*period}
.meas tran fall_4 trig v(clk) val='vdd/2' rise=1 td={1n+3.75*period} targ v(q) val='vdd/2' fall=1 td={1n+3.75*period}
.meas tran reference_2 trig v(clk_slow) val='vdd/2' rise=1 td={1n+1.75*slow} targ v(q_slow) val='vdd/2' fall=1 td={1n+1.75*slow}
.meas tran reference_4 trig v(clk_slow) val='vdd/2' rise=1 td={1n+3.75*slow} targ v(q_slow) val='vdd/2' fall=1 td={1n+3.75*slow}

* Q at its rail before each of those stores, and before the edge after it
.meas tran q_before_2 find v(q) at={1n+2*period-ramp}
.meas tran q_after_2 find v(q) at={1n+3*period-ramp}
.meas tran q_before_4 find v(q) at={1n+4*period-ramp}
.meas tran q_after_4 find v(q) at={1n+5*period-ramp}
.meas tran stored param='(q_before_2 > 0.9*vdd && q_after_2 < 0.1*vdd && q_before_4 > 0.9*vdd && q_after_4 < 0.1*vdd) ? 1 : 0'

* clock-to-Q of the slower store against the same store at 4 ns, in percent; a store that never comes fails it
.meas tran clk_to_q_fall_ps param='max(fall_2, fall_4)*1e12 + 0*(fall_2 + fall_4)'
.meas tran reference_ps param='max(reference_2, reference_4)*1e12 + 0*(reference_2 + reference_4)'
.meas tran clk_to_q_share_pct param='100*max(fall_2/reference_2, fall_4/reference_4) + 0*(fall_2 + fall_4)'

.end
