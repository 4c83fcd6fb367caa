* second simulation: the FO4 transition of sg13g2_inv_1 at tt 1.20 V 25 C, at a 0.5 ps step
* A shaping inverter driven by a ramp of 0.0576/0.6 ns drives the inverter under test and three more; the
* inverter under test drives four. Its output transition is taken between 20% and 80% of the supply.
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.options temp=25

vdd vdd 0 1.2
vin in 0 pwl(0 0 1n 0 1.096n 1.2 6n 1.2 6.096n 0)
xs0 s in vdd 0 sg13g2_inv_1
xs1 y s vdd 0 sg13g2_inv_1
xs2 o2 s vdd 0 sg13g2_inv_1
xs3 o3 s vdd 0 sg13g2_inv_1
xs4 o4 s vdd 0 sg13g2_inv_1
xl1 l1 y vdd 0 sg13g2_inv_1
xl2 l2 y vdd 0 sg13g2_inv_1
xl3 l3 y vdd 0 sg13g2_inv_1
xl4 l4 y vdd 0 sg13g2_inv_1

.tran 0.5p 11n 0 0.5p
.meas tran fo4_rise trig v(y) val=0.24 rise=1 targ v(y) val=0.96 rise=1
.meas tran fo4_fall trig v(y) val=0.96 fall=1 targ v(y) val=0.24 fall=1
.end
