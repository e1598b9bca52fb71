# datasheet test: swapped
include = "tests/cases/datasheet_known/config.toml"
