* slow_clock_fall_dfsstc: D changes while CLK is high and CLK then falls slowly; atsyn_dfsstc_1 must hold Q

* defaults for a run by hand, as signoff sets vdd for each corner and --at fall_slew=... sweeps the fall
.param vdd=1.2
.param slew=0.0966n
.param ramp={slew/0.6}
.param fall_slew=2.5074n
.param fall_ramp={fall_slew/0.6}
.param load=23.4f

* supplies
Vpower vdd 0 {vdd}
Vground vss 0 0

* CLK rises at 1 and 7.5 ns and starts to fall 1 ns later, and the slowest fall ends 1.3 ns before the next edge
Vclock clk 0 pwl(0 0 {1n-ramp/2} 0 {1n+ramp/2} {vdd} 2n {vdd} {2n+fall_ramp} 0
+ {7.5n-ramp/2} 0 {7.5n+ramp/2} {vdd} 8.5n {vdd} {8.5n+fall_ramp} 0)

* D flips 0.3 ns after each rising edge, so each capture is followed by the opposite level
Vdata d 0 pwl(0 0 {1.3n-ramp/2} 0 {1.3n+ramp/2} {vdd} {7.8n-ramp/2} {vdd} {7.8n+ramp/2} 0)

Xdut d clk q qn vdd vss atsyn_dfsstc_1
Cq q 0 {load}
Cqn qn 0 {load}

.tran 1p 13.4n 0 5p

* Q when CLK starts to fall, and its furthest excursion from then until just before the next rising edge
.meas tran q_low find v(q) at=2n
.meas tran q_low_peak max v(q) from=2n to=7.4n
.meas tran q_high find v(q) at=8.5n
.meas tran q_high_dip min v(q) from=8.5n to=13.4n

.meas tran held_low param='(q_low < 0.1*vdd && q_low_peak < 0.1*vdd) ? 1 : 0'
.meas tran held_high param='(q_high > 0.9*vdd && q_high_dip > 0.9*vdd) ? 1 : 0'
.meas tran held param='held_low*held_high'

.end
