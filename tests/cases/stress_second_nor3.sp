* second simulation: PMOS bias of sg13g2_nor3_1 at tt 1.20 V 125 C, state A=1 B=0 C=1, where net3 floats
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.options temp=125

vdd vdd 0 1.2
va a 0 1.2
vb b 0 0
vc c 0 1.2
x1 y a b c vdd 0 sg13g2_nor3_1

.control
op
let xp1_vsg = v(x1.net3) - v(b)
print xp1_vsg
let xp1_vth = @n.x1.xp1.nsg13_lv_pmos[vth]
print xp1_vth
let xp0_vsg = v(vdd) - v(a)
print xp0_vsg
.endc
.end
