# ---------------------------------------------------------------------------
# ag12t.limits.toml  limits of the pending-check cases
# ---------------------------------------------------------------------------
kind = "cells"
kit = "sky130"

[library]
cells = [
    "ag12t_inv_1", "ag12t_tap_1",
    "ag12t_pl_en_1",
]
tap = "ag12t_tap_1"

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.8
temp = 25

[[spec]]
name = "pulse_width_plain"
figure = "pulse.width_plain_ps"
unit = "ps"
stretch = true

[[spec]]
name = "pulse_height_plain"
figure = "pulse.height_plain_mv"
unit = "mV"
stretch = true

[[spec]]
name = "pulse_width_boost"
figure = "pulse.width_boost_pct"
unit = "%"
min = 10

[[spec]]
name = "d_to_q"
figure = "capture.d_to_q_ps"
unit = "ps"
corners = ["ss_100C_1v60"]
reason = "only the slow corner"
