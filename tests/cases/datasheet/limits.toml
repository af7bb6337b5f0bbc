# Limits of the datasheet generator's test case, a part of the channel's rows
kind = "models"
kit = "sky130"

[models]
no_liberty = "test case"

[[corner]]
name = "tt_1v80_27C"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_1v62_0C"
process = "ss"
vdd = 1.62
temp = 0
res = "high"
cap = "high"

[[corner]]
name = "ff_1v98_70C"
process = "ff"
vdd = 1.98
temp = 70
res = "low"
cap = "low"

[[spec]]
name = "function"
figure = "channel.hit_errors"
max = 0
about = "Wrong hit decisions over the test pulse train"

[[spec]]
name = "gain"
figure = "gain.peak_mv_per_ke"
min = 29.75
max = 40.25
unit = "mV/ke"
about = "Shaped peak gain"

[[spec]]
name = "peaking"
figure = "gain.peaking_us"
min = 0.75
max = 1.3
unit = "us"
about = "Peaking time"

[[spec]]
name = "noise"
figure = "noise.enc_fwhm_e"
max = 280
unit = "e fwhm"
about = "Equivalent noise charge"

[[spec]]
name = "leakage"
figure = "leakage.baseline_shift_mv"
max = 50
unit = "mV"
at = { ileak = ["0", "1n"] }
about = "Preamplifier output from Vref"

[[spec]]
name = "threshold_dispersion"
figure = "threshold.threshold_e"
max = 100
unit = "e"
samples = 3
statistic = "sigma"
about = "Threshold dispersion"

[[spec]]
name = "power"
figure = "power.power_mw"
max = 0.55
unit = "mW"
corners = ["tt_1v80_27C"]
reason = "the specification states power at the typical corner"
about = "Channel power"

[[spec]]
name = "model_agreement"
figure = "model.gain_error_pct"
max = 5
unit = "%"
about = "Model gain against the transistors"

[[spec]]
name = "efficiency_700e"
figure = "model.efficiency_700e_pct"
min = 99
unit = "%"
stretch = true
corners = ["tt_1v80_27C"]
reason = "the specification states it at the typical corner"
about = "Hit efficiency at 700 e (model)"
