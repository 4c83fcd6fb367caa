* second simulation: sg13g2_a221oi_1 leakage at tt 1.20 V 25 C, inputs A1 A2 B1 B2 C1 named in order
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.options temp=25

vdd vdd 0 1.2
va1 a1 0 0
va2 a2 0 0
vb1 b1 0 0
vb2 b2 0 0
vc1 c1 0 0
x1 y a1 a2 b1 b2 c1 vdd 0 sg13g2_a221oi_1

* power delivered by the supply and by every input source held high
.control
op
let leak_00000 = -1.2*i(vdd)
print leak_00000
alter va1 dc=1.2
alter vb2 dc=1.2
op
let leak_10010 = -1.2*i(vdd) - 1.2*i(va1) - 1.2*i(vb2)
print leak_10010
alter vc1 dc=1.2
op
let leak_10011 = -1.2*i(vdd) - 1.2*i(va1) - 1.2*i(vb2) - 1.2*i(vc1)
print leak_10011
alter va2 dc=1.2
alter vb1 dc=1.2
op
let leak_11111 = -1.2*i(vdd) - 1.2*i(va1) - 1.2*i(va2) - 1.2*i(vb1) - 1.2*i(vb2) - 1.2*i(vc1)
print leak_11111
.endc
.end
