# datasheet test: locked part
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
vdd = 1.62
temp = -40

[[spec]]
name = "gain"
figure = "amp.gain_db"
about = "Open-loop gain (transistors)"
unit = "dB"
min = 60

[[spec]]
name = "inl"
figure = "model.inl_lsb"
about = "Integral nonlinearity (model)"
unit = "LSB"
max = 1
