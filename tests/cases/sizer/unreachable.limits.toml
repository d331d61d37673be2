kind = "analog"
kit = "ihp-sg13g2"

# CORNERS
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.2
temp = -40

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.2
temp = 125

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.2
temp = -40

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.2
temp = 125

# BINDING ROWS
[[spec]]
name = "s21"
figure = "sp.s21_min_db"
min = 30
unit = "dB"
about = "lowest |S21| from 1 to 8 GHz"
cell = "splitter_core"

[[spec]]
name = "s31"
figure = "sp.s31_min_db"
min = 3
unit = "dB"
about = "lowest |S31| from 1 to 8 GHz"
cell = "splitter_core"

[[spec]]
name = "s11"
figure = "sp.s11_max_db"
max = -10
unit = "dB"
about = "highest |S11| from 1 to 8 GHz"
cell = "splitter_core"

[[spec]]
name = "s22"
figure = "sp.s22_max_db"
max = -10
unit = "dB"
about = "highest |S22| from 1 to 8 GHz"
cell = "splitter_core"

[[spec]]
name = "s33"
figure = "sp.s33_max_db"
max = -10
unit = "dB"
about = "highest |S33| from 1 to 8 GHz"
cell = "splitter_core"

[[spec]]
name = "s23"
figure = "sp.s23_max_db"
max = -20
unit = "dB"
about = "highest |S23| from 1 to 8 GHz"
cell = "splitter_core"

[[spec]]
name = "magnitude_imbalance"
figure = "sp.imbalance_db"
max = 0.5
unit = "dB"
about = "largest |20 log10 |S21/S31|| from 1 to 8 GHz, in each of 40 mismatch samples"
samples = 40
corners = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
cell = "splitter_core"

[[spec]]
name = "phase_imbalance"
figure = "sp.imbalance_deg"
max = 5
unit = "deg"
about = "largest |arg(S21/S31)| from 1 to 8 GHz, in each of 40 mismatch samples"
samples = 40
corners = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
cell = "splitter_core"

[[spec]]
name = "supply_current"
figure = "sp.idd_ma"
max = 40
unit = "mA"
about = "current drawn from the 1.2 V supply, enabled"
cell = "splitter_core"

# STRETCH ROWS
[[spec]]
name = "noise_figure"
figure = "noise.nf_db"
max = 7
unit = "dB"
about = "noise figure at 5 GHz, the worse of the two outputs"
stretch = true

[[spec]]
name = "input_p1db"
figure = "p1db.p1db_dbm"
min = -10
unit = "dBm"
about = "input-referred 1 dB compression at 5 GHz, the lower of the two outputs"
stretch = true

[[spec]]
name = "group_delay_ripple"
figure = "sp.gd_ripple_ps"
max = 20
unit = "ps"
about = "peak-to-peak group delay from 1 to 8 GHz, the larger of S21 and S31"
stretch = true

[[spec]]
name = "wake_time"
figure = "pd.wake_ns"
max = 20
unit = "ns"
about = "from the release of the power-down pin until the supply current stays within 1 % of its final value"
stretch = true
