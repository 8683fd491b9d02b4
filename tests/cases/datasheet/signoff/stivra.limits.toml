# rows with known answers for the datasheet tests
kind = "models"
kit = "sky130"

[[spec]]
name = "sfdr"
figure = "main.sfdr_db"
min = 50
unit = "dB"
about = "SFDR over harmonics 2 to 9 at 50 kHz"

[[spec]]
name = "dc"
figure = "main.dc_abs_ua"
max = 0.5
unit = "uA"
about = "DC output current after trim, every mismatch sample"
samples = 2
corners = ["tt", "ss_cold"]
