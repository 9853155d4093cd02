supply current asleep and awake, from vdd and vcm
* asleep: the last 16 clock periods before enable, about 1.5 ms after the strobe's first edge has settled
* awake: one whole strobe period from 4.3 ms after enable, once seq has gated its own clock off, because the
* comparator draws differently in the two strobe phases; clk32k runs from the start and stops after the first
* 33 periods of that window, so the active figure holds the aon flip-flops without a clock through the whole window
.param t_en=2m lna_cm={vdd-0.54} period=30.518u strobe_period={1/512}
.param asleep_from={t_en - 16 * period} awake_from={t_en + 4.3m} awake_to={awake_from + strobe_period}
.csparam t_en={t_en}
.csparam asleep_from={asleep_from}
.csparam awake_from={awake_from}
.csparam awake_to={awake_to}
* 240 clock periods reach 33 periods into the awake window
.include ../build/cases/clock240.inc
.include wakeup.inc
vgain gain_pin 0 {vdd}
vthr0_pin thr0_pin 0 {vdd}
vecg ecgp ecgn 0

* the first step follows the 1 us print step, because from 10 us the run at ss_cold ended in nan at the first
* falling clock edge after enable with an aon of its own transistors
.tran 1u {awake_to + 2u} 0 20u uic
.control
set num_threads=1
save i(vsupply) i(vcm_source)
run
let drawn = abs(i(vsupply)) + abs(i(vcm_source))
meas tran asleep avg drawn from=$&asleep_from to=$&t_en
meas tran awake avg drawn from=$&awake_from to=$&awake_to
let sleep_na = 1e9 * asleep
let active_ua = 1e6 * awake
print sleep_na active_ua
.endc
.end
