# corners the specification's ranges allow beyond the three signed-off ones; run by make crossings
include = "signoff/hoira.toml"

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.14
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ff_hot_low"
process = "ff"
vdd = 1.14
temp = 125
res = "bcs"
cap = "bcs"
hbt = "bcs"

# passives against transistors
[[corner]]
name = "ss_hot_bcs"
process = "ss"
vdd = 1.14
temp = 125
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "ff_cold_wcs"
process = "ff"
vdd = 1.26
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"

# drift_hold in full (make drift-sweep): every band at the four corners of temperature and supply
[[bench]]
name = "drift"
command = "python3 benches/drift.py"
cell = ["vco", "vco_buf", "bias", "reg"]
minutes = 90

# the model bench's drift check alone, on the committed parameter set
[[bench]]
name = "drift_check"
command = "python3 benches/drift.py --check"
cell = ["vco", "vco_buf", "bias", "reg"]
minutes = 30
