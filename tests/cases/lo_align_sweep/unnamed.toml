include = "signoff/piquad.toml"
