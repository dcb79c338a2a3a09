include = "signoff/chip.limits.toml"

[[spec]]
name = "noise"
figure = "noise_chain.noise_uv"
unit = "uV rms"
stretch = true
about = "chain noise at |SIG|, an estimate"
