kind = "analog"
kit = "nokit"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "s21"
figure = "sp.s21_min_db"
min = 3
unit = "dB"
about = "lowest |S21| from 1 to 8 GHz"
cell = "splitter_core"
