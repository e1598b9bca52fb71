# datasheet test: garbled values
include = "tests/cases/datasheet_known/config.toml"
