* full adder delay and input charge, one side-input state a run
* atsyn.spice adds the model section, the temperature and the supply parameter

${includes}

* kit cells that synthesis maps the full adder to
${mapping}

.param slew=${slew}
* straight ramp, so 20-80 % is 0.6 of it
.param ramp={slew/0.6}
.param load=${load}

* supplies
Vpower vdd 0 {supply}
Vground vss 0 0

* stimulus, each side input high or low
Vtoggle toggle 0 pwl(0 0 1n 0 {1n+ramp} {supply} 3n {supply} {3n+ramp} 0)
Vhigh high 0 {supply}
Vlow low 0 0

* cells under test
${instances}

.tran 1p 5n 0 2p

.meas tran input_slew trig v(toggle) val={0.2*supply} rise=1 targ v(toggle) val={0.8*supply} rise=1
${measures}

.end
