ckq_DFFSRX1 clock-to-Q rise and fall of DFFSRX1
.param half = {vdd/2}

* supplies and load
VPWR vpwr 0 {vdd}
VGND vgnd 0 0
CQ q 0 5f

* RESET_B clears Q, then D settles 2 ns before each rising CLK ramp
VRESET reset_b 0 PWL(0 0 1n 0 1.1n {vdd})
VSET set_b 0 {vdd}
VD d 0 PWL(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0)
VCLK clk 0 PWL(0 0 4.1n 0 4.2n {vdd} 6.1n {vdd} 6.2n 0 9.1n 0 9.2n {vdd})

X1 clk d reset_b set_b vgnd vgnd vpwr vpwr q DFFSRX1

* the step is 2 ps, as in ckq_DFFRX1
.tran 2p 11n 0 2p

* the search for each Q edge starts at its own CLK ramp
.meas tran ckq_rise TRIG v(clk) VAL=half RISE=1 TD=4n TARG v(q) VAL=half RISE=1 TD=4.1n
.meas tran ckq_fall TRIG v(clk) VAL=half RISE=1 TD=9n TARG v(q) VAL=half FALL=1 TD=9.1n
.meas tran ckq_rise_ps PARAM='ckq_rise*1e12'
.meas tran ckq_fall_ps PARAM='ckq_fall*1e12'
.meas tran mismatch_pct
+ PARAM='100*(max(ckq_rise, ckq_fall) - min(ckq_rise, ckq_fall))/max(ckq_rise, ckq_fall)'
.end
