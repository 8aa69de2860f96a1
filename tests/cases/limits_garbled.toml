kind = "models"

[[corner]]
name = "tt_0p50v_25c"
process = "tt"
vdd = 0.50
temp = 25
this line is not toml
