latch write and hold, dulvar_latch_1

* GATE pulse: the greater minimum pulse width of the two slow corners at
* their fastest GATE slew, 0.01 ns from 20% to 80% (min_pulse_width of
* dulvar_latch_1 in dulvar_ss_n40C_1v60.lib, as char/write_pulse.tcl prints)
.param write_pulse = 0.3007813n
.param ramp = '0.01n / 0.6'
.param lead = 2n
.param settle = 1n
.param hold = 20u

* write 1, hold with D at 0, write 0, hold with D at 1
.param t_write1 = lead
.param t_hold1 = 't_write1 + write_pulse + settle'
.param t_write0 = 't_hold1 + hold'
.param t_hold0 = 't_write0 + write_pulse + settle'
.param t_stop = 't_hold0 + hold'

vpwr vpwr 0 {vdd}
vd d 0 pwl(0 {vdd} {t_hold1} {vdd} {t_hold1 + ramp} 0 {t_hold0} 0 {t_hold0 + ramp} {vdd})
vgate gate 0 pwl(0 0 {t_write1} 0 {t_write1 + ramp} {vdd} {t_write1 + write_pulse} {vdd} {t_write1 + write_pulse + ramp} 0
+ {t_write0} 0 {t_write0 + ramp} {vdd} {t_write0 + write_pulse} {vdd} {t_write0 + write_pulse + ramp} 0)

xdut d gate q vpwr 0 dulvar_latch_1

* distance of Q from the written rail, zero outside the holds
bdroop droop 0 v = '(time >= t_hold1 && time <= t_write0) ? abs(vdd - v(q)) : (time >= t_hold0) ? abs(v(q)) : 0'

.tran 1n {t_stop}
.meas tran q_droop_v max v(droop)
