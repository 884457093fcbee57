include = "signoff/cases.limits.toml"

[library]
cells = ["case_pair", "case_bank"]
