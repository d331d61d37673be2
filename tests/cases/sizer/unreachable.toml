limits = "unreachable.limits.toml"
cell = "splitter_core"

[band]
low = 1e9       # Hz
high = 8e9      # Hz
noise = 5e9
p1db = 5e9

[search]
sections = [3, 3]

[supply]
vdd = 1.2       # V, nominal

[fixture]
port_resistance = 50        # ohm
dc_block = 100e-12          # F
needle_inductance = 1e-9    # H
needle_resistance = 0.1     # ohm

# Held on every binding row of the cell, in the row's own unit
[margin]
s21 = 1.0
s31 = 1.0
s11 = 2.0
s22 = 2.0
s33 = 2.0
s23 = 3.0
magnitude_imbalance = 0.05
phase_imbalance = 0.5
supply_current = 4.0

[constraints]
zvdd_max = 5.0              # ohm, |Z_VDD| across the band
cutoff_ratio = 2.0          # section cutoff over the band top
headroom_min = 0.05         # V above saturation in every stack at ss, -40 C
loop_margin_min = 0.0       # ohm, real part into the damped M4 gate loop
rout_min = 0.0
imbalance_sigmas = 3.5
