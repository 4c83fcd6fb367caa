* second simulation: sg13g2_inv_1 driving sg13g2_inv_1 against the same driver into the receiver's pin capacitance, tt 1.20 V 25 C
* Filled by tests/test_capacitance.py with the product's rise and fall capacitance of sg13g2_inv_1 A.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.options temp=25

* driver input ramp of 0.174/0.6 ns, rising at 1 ns and falling at 6 ns
vdd vdd 0 1.2
vin in 0 pwl(0 0 1n 0 1.29n 1.2 6n 1.2 6.29n 0)

* the real receiver, itself driving one more inverter
xdrive a in vdd 0 sg13g2_inv_1
xreceive b a vdd 0 sg13g2_inv_1
xnext c b vdd 0 sg13g2_inv_1

* the same driver into a capacitor, one copy for each edge of its output
xdrive_rise ar in vdd 0 sg13g2_inv_1
crise ar 0 {rise_capacitance}f
xdrive_fall af in vdd 0 sg13g2_inv_1
cfall af 0 {fall_capacitance}f

.tran 0.5p 11n 0 0.5p
.meas tran real_rise trig v(in) val=0.6 fall=1 targ v(a) val=0.6 rise=1
.meas tran real_fall trig v(in) val=0.6 rise=1 targ v(a) val=0.6 fall=1
.meas tran fixed_rise trig v(in) val=0.6 fall=1 targ v(ar) val=0.6 rise=1
.meas tran fixed_fall trig v(in) val=0.6 rise=1 targ v(af) val=0.6 fall=1
.meas tran real_rise_slew trig v(a) val=0.24 rise=1 targ v(a) val=0.96 rise=1
.meas tran real_fall_slew trig v(a) val=0.96 fall=1 targ v(a) val=0.24 fall=1
.meas tran fixed_rise_slew trig v(ar) val=0.24 rise=1 targ v(ar) val=0.96 rise=1
.meas tran fixed_fall_slew trig v(af) val=0.96 fall=1 targ v(af) val=0.24 fall=1
.end
