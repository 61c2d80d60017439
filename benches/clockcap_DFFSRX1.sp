clockcap_DFFSRX1 charge into CLK over a rising swing of DFFSRX1, with D held low
* supplies and load
VPWR vpwr 0 {vdd}
VGND vgnd 0 0
CQ q 0 5f

* RESET_B clears Q, so the clock edge moves no data
VRESET reset_b 0 PWL(0 0 1n 0 1.1n {vdd})
VSET set_b 0 {vdd}
VD d 0 0
VCLK clk 0 PWL(0 0 2n 0 2.1n {vdd})

X1 clk d reset_b set_b vgnd vgnd vpwr vpwr q DFFSRX1

.tran 5p 3.5n 0 5p

* the window runs on 1.4 ns past the ramp, so the clock inverters settle inside it
.meas tran clock_charge INTEG i(VCLK) FROM=2n TO=3.5n
.meas tran clock_cap_ff PARAM='-clock_charge/vdd*1e15'
.end
