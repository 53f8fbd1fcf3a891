kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.71
temp = -20

[[spec]]
name = "gain"
figure = "loop.gain_db"
min = 72
unit = "dB"

[[spec]]
name = "error"
figure = "residue.error_mv"
max = 0.8
unit = "mV"

[[spec]]
name = "sndr"
figure = "model.sndr_db"
min = 56
unit = "dB"
about = "model; a sine"
