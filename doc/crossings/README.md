# Crossing runs

table.md and values.csv are written by `make crossings` from the signoff run of
signoff/crossings/mulref_crossings.toml, and are not edited by hand. The mulref
README (section 7) gives the run's figures and its misses.
