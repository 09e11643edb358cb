# render_run: a made-up signoff run folder for docs/render_results.py's tests

Written for these tests in the form of a signoff run folder (`report.json`, `spec/values.csv`), with `limits.toml` in the
form of the locked limits and a `README.md` with the results markers. Its rows are made up, one for each case the
renderer must get right: a row signoff passed, one it failed, one failed and pending (open), a figure that is not
a number, -5 mW under a lone max (which signoff fails), a figure outside its limit that signoff passed (the
renderer copies signoff's verdict and never judges), values that name no netlist, a row with no figure, a
stretch row that signoff only noted, a row that signoff found nothing to judge on (status n/a), and a row of the
bench `model` and one of the bench `logic` (their source words).
`tests/test_render_results.py` renders it and breaks copies of it.
