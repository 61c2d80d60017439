set_DFFSRX1 SET_B falling to Q rising of DFFSRX1, with CLK high and with CLK low
.param half = {vdd/2}

* supplies and load
VPWR vpwr 0 {vdd}
VGND vgnd 0 0
CQ q 0 5f

* Q is clear before each SET_B fall: at 6 ns with CLK high, at 13 ns with CLK low
VRESET reset_b 0 PWL(0 0 1n 0 1.1n {vdd})
VSET set_b 0 PWL(0 {vdd} 6n {vdd} 6.1n 0 7n 0 7.1n {vdd} 13n {vdd} 13.1n 0)
VD d 0 0
VCLK clk 0 PWL(0 0 4.1n 0 4.2n {vdd} 8.1n {vdd} 8.2n 0 10.1n 0 10.2n {vdd} 12n {vdd} 12.1n 0)

X1 clk d reset_b set_b vgnd vgnd vpwr vpwr q DFFSRX1

.tran 5p 14.5n 0 5p

.meas tran set_clk_high TRIG v(set_b) VAL=half FALL=1 TD=5.9n TARG v(q) VAL=half RISE=1 TD=6n
.meas tran set_clk_low TRIG v(set_b) VAL=half FALL=1 TD=12.9n TARG v(q) VAL=half RISE=1 TD=13n

.meas tran set_clk_high_ps PARAM='set_clk_high*1e12'
.meas tran set_clk_low_ps PARAM='set_clk_low*1e12'
.end
