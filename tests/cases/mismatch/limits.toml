kind = "models"
kit = "ihp-sg13g2"

[[spec]]
name = "nf"
figure = "noise.nf_max_db"
max = 4.5
unit = "dB"

[[spec]]
name = "nf_typ"
figure = "noise.nf_max_db"
max = 3.0
unit = "dB"
stretch = true
corners = ["tt"]

[[spec]]
name = "gain"
figure = "ac.gain_min_db"
min = 13
unit = "dB"

[[spec]]
name = "s11"
figure = "ac.s11_max_db"
max = -9
unit = "dB"

[[spec]]
name = "imbalance"
figure = "ac.imbalance_db"
min = -1
max = 1
unit = "dB"

[[spec]]
name = "phase"
figure = "ac.phase_deg"
min = 170
max = 190
unit = "deg"

[[spec]]
name = "imbalance_hot"
figure = "ac.imbalance_db"
min = -0.5
max = 0.5
corners = ["ss_hot"]
