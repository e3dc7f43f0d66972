# ---------------------------------------------------------------------------
# ag12t.toml  configuration of the pending-check cases
# ---------------------------------------------------------------------------
include = "signoff/ag12t.limits.toml"

[library]
layout    = "cells/{cell}/{cell}.mag"
lef       = ["cells/{cell}/{cell}.lef", "lef/ag12t_site.lef"]

[[corner]]
name   = "tt_025C_1v80"
lib    = ["lib/ag12t_tt_025C_1v80.lib"]
params = {vdrv = 1.8, "temp_offset" = -2.5e0}

[[bench]]
name = "capture"
deck = "bench/capture.sp"

[[fault]]
name  = "shifted_one_grid_step"
fails = 'gauge'

[[fault]]
patch = "tests/cases/faults/pin_track_blocked.patch"
