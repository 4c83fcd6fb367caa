* second simulation: sg13g2_inv_1 leakage at tt 1.20 V 25 C, input low and high
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.options temp=25

vdd vdd 0 1.2
vin a 0 0
x1 y a vdd 0 sg13g2_inv_1

.control
op
let leak_low = -1.2*i(vdd)
print leak_low
alter vin dc=1.2
op
let leak_high = -1.2*i(vdd) - 1.2*i(vin)
print leak_high
.endc
.end
