# probability that each input is high
[sg13g2_inv_1
A = 0.1
