# probability that each input is high
[sg13g2_nand2_2]
A = 0
B = 1
