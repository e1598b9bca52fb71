# datasheet test: missing
include = "tests/cases/datasheet_known/config.toml"
