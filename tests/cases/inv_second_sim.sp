* second simulation: sg13g2_inv_1 at tt 1.20 V 25 C, slew 0.174 ns, load 0.039 pF
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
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
.meas tran supply_fall integ i(vdd) from=1n to=6n
.meas tran supply_rise integ i(vdd) from=6n to=11n
.meas tran idle_after_rise find i(vdd) at=5.9n
.meas tran idle_after_fall find i(vdd) at=10.9n
.meas tran input_rise integ i(vin) from=1n to=6n
.meas tran input_fall integ i(vin) from=6n to=11n
.meas tran input_rise_ramp integ i(vin) from=1n to=1.29n
.meas tran input_fall_ramp integ i(vin) from=6n to=6.29n
* up to the input's 50% crossing, half way along each ramp
.meas tran input_rise_mid integ i(vin) from=1n to=1.145n
.meas tran input_fall_mid integ i(vin) from=6n to=6.145n
.end
