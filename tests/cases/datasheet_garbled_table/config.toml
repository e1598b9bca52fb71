# datasheet test: garbled table
include = "tests/cases/datasheet_known/config.toml"
