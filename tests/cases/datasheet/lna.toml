include = "lna.limits.toml"
# made up for the datasheet tests
