* second simulation: sg13g2_a221oi_1 at tt 1.20 V 25 C, C1 with A1=1 A2=0 B1=0 B2=1, slew 0.174 ns, load 0.039 pF
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.options temp=25

* ramp of 0.174/0.6 ns on C1, rising at 1 ns and falling at 7 ns
vdd vdd 0 1.2
va1 a1 0 1.2
va2 a2 0 0
vb1 b1 0 0
vb2 b2 0 1.2
vc1 c1 0 pwl(0 0 1n 0 1.29n 1.2 7n 1.2 7.29n 0)
x1 y a1 a2 b1 b2 c1 vdd 0 sg13g2_a221oi_1
cl y 0 39f

* Each span of 5 ns ends before the next ramp, since a current read on a ramp corner is off.
.tran 0.5p 12n 0 0.5p
.meas tran supply_fall integ i(vdd) from=1n to=6n
.meas tran supply_rise integ i(vdd) from=7n to=12n
.meas tran idle_fall find i(vdd) at=6n
.meas tran idle_rise find i(vdd) at=0.5n
.meas tran level_low find v(y) at=6n
.meas tran level_high find v(y) at=12n

* internal energy as ivshift defines it: supply energy less leakage over the span and the load's CV^2.
* The rising output ends in the state the deck starts in, so its leakage is the current at 0.5 ns; at 12 ns
* net2 still draws about 10 nA, which is not leakage.
.meas tran fall_energy param='-1.2*supply_fall + 1.2*idle_fall*5e-9'
.meas tran rise_energy param='-1.2*supply_rise + 1.2*idle_rise*5e-9 - 39e-15*1.2*1.2'
.end
