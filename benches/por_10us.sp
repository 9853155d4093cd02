power-on with en tied high and a 10 us vdd ramp: the power-on reset clears aon, and seq runs on to ready
* the ramp's breakpoints hold the steps to 0.2 us while vdd rises, and the clock's edges after it
.param tramp=10u t_stop=4m whole=1 step_max=20u
.include ../build/cases/ramp_10us.inc
.include ../build/cases/clock140.inc
.include por.inc
.end
