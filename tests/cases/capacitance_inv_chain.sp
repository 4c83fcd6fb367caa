* second simulation: sg13g2_inv_1 driving sg13g2_inv_1 against the same driver into a fixed capacitor
* Filled by tests/test_capacitance.py for one corner: its model section, supply and temperature, the driver's
* input ramps (the corner's FO4 transitions over the library's slew share), the times of its two edges and the
* step, and the capacitors: the library's rise and fall capacitance, the whole-swing charge that signoff
* compares, and the charge to the input's threshold at the FO4 transition.
.lib cornerMOSlv.lib {section}
.include sg13g2_stdcell.spice
.options temp={temperature}

* the driver's input rises at t1 and falls at t2, so its output falls first and rises after t2
vdd vdd 0 {vdd}
vin in 0 pwl(0 0 {t1} 0 {t1_end} {vdd} {t2} {vdd} {t2_end} 0)

* the real receiver, itself driving one more inverter
xdrive a in vdd 0 sg13g2_inv_1
xreceive b a vdd 0 sg13g2_inv_1
xnext c b vdd 0 sg13g2_inv_1

* the same driver into the library's capacitance, one copy for each edge of its output
xdrive_rise ar in vdd 0 sg13g2_inv_1
crise ar 0 {rise_capacitance}f
xdrive_fall af in vdd 0 sg13g2_inv_1
cfall af 0 {fall_capacitance}f

* and into the whole-swing charge
xswing_rise sr in vdd 0 sg13g2_inv_1
cswing_rise sr 0 {rise_swing}f
xswing_fall sf in vdd 0 sg13g2_inv_1
cswing_fall sf 0 {fall_swing}f

* and into the charge to the input's threshold
xmid_rise mr in vdd 0 sg13g2_inv_1
cmid_rise mr 0 {rise_midpoint}f
xmid_fall mf in vdd 0 sg13g2_inv_1
cmid_fall mf 0 {fall_midpoint}f

.tran {step} {tend} 0 {step}
.meas tran real_rise trig v(in) val={half} fall=1 targ v(a) val={half} rise=1
.meas tran real_fall trig v(in) val={half} rise=1 targ v(a) val={half} fall=1
.meas tran fixed_rise trig v(in) val={half} fall=1 targ v(ar) val={half} rise=1
.meas tran fixed_fall trig v(in) val={half} rise=1 targ v(af) val={half} fall=1
.meas tran swing_rise trig v(in) val={half} fall=1 targ v(sr) val={half} rise=1
.meas tran swing_fall trig v(in) val={half} rise=1 targ v(sf) val={half} fall=1
.meas tran mid_rise trig v(in) val={half} fall=1 targ v(mr) val={half} rise=1
.meas tran mid_fall trig v(in) val={half} rise=1 targ v(mf) val={half} fall=1
.meas tran real_rise_slew trig v(a) val={low} rise=1 targ v(a) val={high} rise=1
.meas tran real_fall_slew trig v(a) val={high} fall=1 targ v(a) val={low} fall=1
.meas tran fixed_rise_slew trig v(ar) val={low} rise=1 targ v(ar) val={high} rise=1
.meas tran fixed_fall_slew trig v(af) val={high} fall=1 targ v(af) val={low} fall=1
.end
