* second simulation: sg13g2_a221oi_1 at tt 1.20 V 25 C, C1 with A1=1 A2=0 B1=0 B2=1, slew 0.174 ns, load 0.039 pF
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.options temp=25

* Two copies, each with its own supply and one edge of C1 from the operating point of the state
* before it: a ramp of 0.174/0.6 ns at 1 ns, rising on the first copy and falling on the second.
* Each supply's charge is integrated for 60 ns from the ramp's start.
va1 a1 0 1.2
va2 a2 0 0
vb1 b1 0 0
vb2 b2 0 1.2
vfall sfall 0 1.2
vc1fall c1fall 0 pwl(0 0 1n 0 1.29n 1.2)
xfall yfall a1 a2 b1 b2 c1fall sfall 0 sg13g2_a221oi_1
clfall yfall 0 39f
vrise srise 0 1.2
vc1rise c1rise 0 pwl(0 1.2 1n 1.2 1.29n 0)
xrise yrise a1 a2 b1 b2 c1rise srise 0 sg13g2_a221oi_1
clrise yrise 0 39f

.tran 0.5p 62n 0 0.5p
.meas tran supply_fall integ i(vfall) from=1n to=61n
.meas tran supply_rise integ i(vrise) from=1n to=61n
* the state a falling output ends in (C1 high) is the rising copy's operating point, and the other way round
.meas tran idle_fall find i(vrise) at=0.5n
.meas tran idle_rise find i(vfall) at=0.5n
.meas tran level_low find v(yfall) at=61n
.meas tran level_high find v(yrise) at=61n

* internal energy as ivshift defines it: supply energy less leakage over the span and the load's CV^2
.meas tran fall_energy param='-1.2*supply_fall + 1.2*idle_fall*60e-9'
.meas tran rise_energy param='-1.2*supply_rise + 1.2*idle_rise*60e-9 - 39e-15*1.2*1.2'
.end
