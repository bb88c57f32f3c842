# Tolvern -- datasheet_limits: a limits file typed for tests/datasheet.test (the rows' shapes of signoff/adc.limits.toml)
kind = "models"

[[corner]]
name = "tt"
process = "tt"

[[spec]]
name = "dc_codes"
about = "Codes for ten DC inputs within 1 LSB"
figure = "dc_codes.max_err_lsb"
max = 1.0
unit = "LSB"

[[spec]]
name = "offset"
about = "Converter offset, worst of 3 samples"
figure = "offset.offset_abs_lsb"
max = 0.5
unit = "LSB"
samples = 3

[[spec]]
name = "power"
about = "Power at typical"
figure = "power.power_mw"
max = 1.6
unit = "mW"
corners = ["tt"]
reason = "the specification gives power at the typical corner alone"

[[spec]]
name = "mdac_gain"
about = "MDAC gain error"
figure = "mdac_gain.gain_err_pct"
max = 0.1
unit = "%"

[[spec]]
name = "loop_pm"
about = "Loop phase margin"
figure = "loop.dm_pm_deg"
min = 60
unit = "deg"

[[spec]]
name = "no_missing_codes"
about = "Missing codes, model"
figure = "model.missing_codes"
max = 0
unit = "codes"

[[spec]]
name = "sndr"
about = "Model SNDR | near full scale"
figure = "model.sndr_db"
min = 53
unit = "dB"
stretch = true
