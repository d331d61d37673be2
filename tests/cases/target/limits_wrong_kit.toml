limits = "limits/wrong_kit.limits.toml"
cell = "splitter_core"

[band]
low = 1e9
high = 8e9
noise = 5e9
p1db = 5e9

[supply]
vdd = 1.2

[fixture]
port_resistance = 50
dc_block = 100e-12
needle_inductance = 1e-9
needle_resistance = 0.1

[margin]
s21 = 1.0

[constraints]
zvdd_max = 5.0
cutoff_ratio = 2.0
headroom_min = 0.05
loop_margin_min = 0.0
rout_min = 0.0
imbalance_sigmas = 3.5
