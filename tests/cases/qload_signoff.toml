# Corners of the load-on-Q tests, each naming one Liberty case
[[corner]]
name = "tt"
lib = ["tests/cases/qload_tt.lib"]

[[corner]]
name = "missing"
lib = ["tests/cases/qload_missing.lib"]

[[corner]]
name = "no_mpw"
lib = ["tests/cases/qload_no_mpw.lib"]

[[corner]]
name = "garbled"
lib = ["tests/cases/qload_garbled.lib"]
