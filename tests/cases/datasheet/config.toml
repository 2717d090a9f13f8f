include = "tests/cases/datasheet/limits.toml"

[[cell]]
name = "csa_core"
extracted = "build/layout/csa_core.spice"

[[spec]]
name = "enc_stretch"
figure = "noise.enc_e"
max = 3000
unit = "e- rms"
stretch = true

[[spec]]
name = "inl_mismatch"
figure = "trim.inl_mv"
max = 8
unit = "mV"
samples = 3

[[spec]]
name = "events"
figure = "channel.events_4fc"
min = 1
max = 1
unit = "events"
