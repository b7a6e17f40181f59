kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt_85"
process = "tt"
vdd = 3.3
temp = 85

[[spec]]
name = "quiescent_current"
figure = "quiescent.iq_ua"
max = 5.0
unit = "uA"
