# probability that each input is high
[sg13g2_nocell_1]
A = 0.5
