# Tolvern -- datasheet_core_limits: the drawn core's row, typed for tests/datasheet.test
kind = "analog"

[[spec]]
name = "mdac_gain_drawn"
about = "Drawn core: gain error"
figure = "mdac_gain.gain_err_pct"
max = 0.1
unit = "%"
cell = "mdac_core"
