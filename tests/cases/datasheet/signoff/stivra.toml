include = "tests/cases/datasheet/signoff/stivra.limits.toml"

[library]
cells = ["stivra_bias", "stivra_core"]
schematic = "spice/{cell}.spice"

[[spec]]
name = "amplitude"
figure = "main.amp_ua"
min = 46
max = 54
unit = "uA"
about = "amplitude after trim, at the corner"

[[spec]]
name = "agreement"
figure = "model.sfdr_delta_db"
max = 3
unit = "dB"
about = "model against transistors, SFDR at 50 kHz"
