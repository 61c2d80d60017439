energy_DFFSRX1 energy per cycle of DFFSRX1 from VPWR
* supplies and load
VPWR vpwr 0 {vdd}
VGND vgnd 0 0
CQ q 0 5f

* two 10 ns clock periods from 2 ns, in which D and Q rise once and fall once
VRESET reset_b 0 PWL(0 0 1n 0 1.1n {vdd})
VSET set_b 0 {vdd}
VD d 0 PWL(0 0 3n 0 3.1n {vdd} 13n {vdd} 13.1n 0)
VCLK clk 0 PWL(0 0 5.1n 0 5.2n {vdd} 10.1n {vdd} 10.2n 0 15.1n 0 15.2n {vdd} 20.1n {vdd} 20.2n 0)

X1 clk d reset_b set_b vgnd vgnd vpwr vpwr q DFFSRX1

.tran 5p 22n 0 5p

* the two Q edges must fall inside the window
.meas tran q_rises_at WHEN v(q)={vdd/2} RISE=1 TD=5.1n
.meas tran q_falls_at WHEN v(q)={vdd/2} FALL=1 TD=15.1n
.meas tran supply_charge INTEG i(VPWR) FROM=2n TO=22n
.meas tran energy_fj PARAM='-supply_charge*vdd*1e15/2'
.end
