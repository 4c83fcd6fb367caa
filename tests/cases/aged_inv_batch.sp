* aged inverter: sg13g2_inv_1 netlist with its gate shift at tt 1.20 V 25 C, slew 0.174 ns, load 0.039 pF
.lib cornerMOSlv.lib mos_tt
* The test copies the generated netlist beside this run under this fixed name; the kit's own
* sg13g2_stdcell.spice stays out, so no second sg13g2_inv_1 can shadow the shifted one.
.include inv_under_test.sp
.options temp=25

* ramp of 0.174/0.6 ns, rising at 1 ns and falling at 6 ns
vdd vdd 0 1.2
vin a 0 pwl(0 0 1n 0 1.29n 1.2 6n 1.2 6.29n 0)
x1 y a vdd 0 sg13g2_inv_1
cl y 0 39f

.tran 0.5p 11n 0 0.5p
.meas tran fall_delay trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1
.meas tran rise_delay trig v(a) val=0.6 fall=1 targ v(y) val=0.6 rise=1
.meas tran fall_slew trig v(y) val=0.96 fall=1 targ v(y) val=0.24 fall=1
.meas tran rise_slew trig v(y) val=0.24 rise=1 targ v(y) val=0.96 rise=1
* the input is still low at 0.5 ns, so the PMOS gate node reads the shift itself
.meas tran shift_read find v(x1.shift_xp0) at=0.5n
.end
