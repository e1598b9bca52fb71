# datasheet test: project part
include = "tests/cases/datasheet_known/limits.toml"
name = "demo"

[library]
cells = ["demo_core", "demo_comparator", "demo_switch"]

[[bench]]
name = "amp"
deck = "amp.sp"

[[bench]]
name = "switch"
deck = "switch.sp"

[[spec]]
name = "leak"
figure = "switch.leak_pa"
about = "Switch leakage (transistors)"
unit = "pA"
max = 50
