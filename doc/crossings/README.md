# Crossing runs

table.md and values.csv are written by `make crossings` from the signoff run of
signoff/crossings/mulref_crossings.toml, and codes.csv by
scripts/crossing_codes.py from the same run's calibrate folders. None of them
is edited by hand. The mulref datasheet (section 6) gives the run's figures
and its misses.
