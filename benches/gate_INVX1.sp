gate_INVX1 A to Y delays, transitions and energy of INVX1
.param half = {vdd/2}
.param low = {0.2*vdd}
.param high = {0.8*vdd}

* supplies and load
VPWR vpwr 0 {vdd}
VGND vgnd 0 0
CY y 0 5f

* one 4 ns cycle of A from 0.5 ns
VA a 0 PWL(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)

X1 a vgnd vgnd vpwr vpwr y INVX1

* the fast output fall needs 1 ps steps: at 5 ps its 20-80 % time moved 0.6 % against 0.5 ps
.tran 1p 4.5n 0 1p

* Y falls after the A ramp at 1 ns and rises after the one at 3 ns
.meas tran delay_fall TRIG v(a) VAL=half RISE=1 TD=0.9n TARG v(y) VAL=half FALL=1 TD=1n
.meas tran delay_rise TRIG v(a) VAL=half FALL=1 TD=2.9n TARG v(y) VAL=half RISE=1 TD=3n
.meas tran transition_fall TRIG v(y) VAL=high FALL=1 TD=1n TARG v(y) VAL=low FALL=1 TD=1n
.meas tran transition_rise TRIG v(y) VAL=low RISE=1 TD=3n TARG v(y) VAL=high RISE=1 TD=3n
.meas tran charge INTEG i(VPWR) FROM=0.5n TO=4.5n

.meas tran delay_rise_ps PARAM='delay_rise*1e12'
.meas tran delay_fall_ps PARAM='delay_fall*1e12'
.meas tran transition_rise_ps PARAM='transition_rise*1e12'
.meas tran transition_fall_ps PARAM='transition_fall*1e12'
.meas tran energy_fj PARAM='-charge*vdd*1e15'
.end
