# A small limits file in the form of the locked one, for the renderer's tests (made up, not the specification's).
kind = "models"

[[spec]]
name = "met_row"
figure = "ring.fmax_ghz"
min = 2.2
unit = "GHz"
about = "A row that signoff passed"

[[spec]]
name = "missed_row"
figure = "loop.lock_err_ps"
max = 20
unit = "ps"
about = "A row that signoff failed at one corner"

[[spec]]
name = "open_row"
figure = "loop.min_pulse_pct"
min = 45
unit = "%"
about = "A row that signoff failed and that stands in pending"

[[spec]]
name = "nan_row"
figure = "mpd.freq_err_mhz"
max = 1
unit = "MHz"
about = "A row whose figure is not a number"

[[spec]]
name = "negative_row"
figure = "loop.power_mw"
max = 120
unit = "mW"
corners = ["typ"]
reason = "typical only"
about = "A row that meets its lone max only by being negative"

[[spec]]
name = "outside_passed"
figure = "ring.fmin_ghz"
max = 1.8
unit = "GHz"
about = "A figure outside the limit that signoff passed: the renderer copies signoff, it does not judge"

[[spec]]
name = "unnamed_row"
figure = "ring.overlap_pct"
min = 3
unit = "%"
about = "A row whose values name no netlist"

[[spec]]
name = "no_figure"
figure = "model.bw_mhz"
min = 1.5
max = 2.5
unit = "MHz"
about = "A row with no figure"

[[spec]]
name = "stretch_row"
figure = "loop.spur_dbc"
max = -35
unit = "dBc"
stretch = true
about = "A stretch row that signoff noted and did not judge"

[[spec]]
name = "na_row"
figure = "ring.kint_mhz_v"
max = 900
unit = "MHz/V"
about = "A row that signoff had nothing to judge on (status n/a)"

[[spec]]
name = "model_row"
figure = "model.bw_mhz"
min = 1.5
max = 2.5
unit = "MHz"
about = "A row of the loop model's bench, whose parameters come from the block benches"

[[spec]]
name = "logic_row"
figure = "logic.cases"
min = 5
unit = "cases"
about = "A row of the logic's own bench"
