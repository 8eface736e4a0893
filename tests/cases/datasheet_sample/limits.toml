# Hand-written sample limits for tests/test_datasheet.py
kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = { rscale = 1.0, pair_wire = 1 }

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 0.665
temp = 105
params = { rscale = 1.2, pair_wire = 1 }

[[spec]]
name = "gain"
figure = "blocks.gain_db"
min = 2
unit = "dB"
about = "Gain"

[[spec]]
name = "offset"
figure = "mismatch.offset_mv"
max = 8
unit = "mV"
about = "Offset after trim"

[[spec]]
name = "eye"
figure = "lane.eye_inner_mv"
min = 30
unit = "mV"
about = "Inner eye"

[[spec]]
name = "eye_width"
figure = "blocks.eye_width_ui"
min = 0.3
unit = "UI"
about = "Horizontal eye, model"

[[spec]]
name = "bits_checked"
figure = "lane.bits_checked"
min = 508
unit = "bits"
about = "Bits checked"

[[spec]]
name = "energy_stretch"
figure = "lane.energy_pj"
max = 0.5
unit = "pJ/bit"
stretch = true
corners = ["tt"]
about = "Energy, stretch"
