# Hand-written sample configuration for tests/test_datasheet.py
include = "tests/cases/datasheet_sample/limits.toml"

[[spec]]
name = "noise"
figure = "blocks.noise_mv"
max = 10
unit = "mV"
about = "Input-referred noise"

[[spec]]
name = "lane_ctle_code"
figure = "lane.ctle_code"
stretch = true
unit = "code"
about = "CTLE code of the lane's figures"

[[fault]]
name = "wrong_edge"
patch = "tests/cases/none.patch"
fails = "spec:eye"

[[fault]]
name = "h2_sign"
patch = "tests/cases/none.patch"
fails = "spec:noise"
