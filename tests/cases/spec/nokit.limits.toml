kind = "analog"
kit = "nokit"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[spec]]
name = "quiescent_current"
figure = "quiescent.iq_ua"
max = 5.0
unit = "uA"
