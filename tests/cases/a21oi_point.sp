* a21oi_2 from A1 at 0.316228 ns and 13.8522 fF, A2 = 1 and B1 = 0, measured by .meas
.include header.spice
.include cells.spice
.options klu
Vpwr vpwr 0 1.4
* 0.316228 ns from 20% to 80% is a 0.527047 ns ramp from rail to rail. A1 starts high, so the rising
* output starts from the operating point; after a falling output the node between the stacked pfets
* stays charged for nanoseconds and the next rise comes about 1.5% early
Vin a 0 PWL(0 1.4 1n 1.4 1.527047n 0 8n 0 8.527047n 1.4)
Xdut a vpwr 0 0 0 vpwr vpwr y sky130_fd_sc_hd__a21oi_2
Cout y 0 13.8522f
.tran 1p 14n 0 1p
.meas tran fall_delay trig v(a) val=0.7 rise=1 targ v(y) val=0.7 fall=1
.meas tran fall_slew trig v(y) val=1.12 fall=1 targ v(y) val=0.28 fall=1
.meas tran rise_delay trig v(a) val=0.7 fall=1 targ v(y) val=0.7 rise=1
.meas tran rise_slew trig v(y) val=0.28 rise=1 targ v(y) val=1.12 rise=1
.end
