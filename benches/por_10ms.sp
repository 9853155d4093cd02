power-on with en tied high and a 10 ms vdd ramp: the power-on reset clears aon, and with clk32k starting once vdd is up, seq leaves its reset
.param tramp=10m t_stop={tramp + 0.37m} whole=0 step_max=0.2u
vsupply vdd 0 pwl(0 {v_start} {tramp * (1 - v_start / vdd)} {vdd})
.include ../build/cases/late_clock_10ms.inc
.include por.inc
.end
