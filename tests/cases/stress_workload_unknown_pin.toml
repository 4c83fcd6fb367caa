# probability that each input is high
[sg13g2_inv_1]
Z = 0.5
