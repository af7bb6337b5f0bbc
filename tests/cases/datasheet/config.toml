include = "tests/cases/datasheet/limits.toml"
name = "channel"

[library]
cells = ["core", "shaper"]
schematic = "cells/{cell}.spice"

[[cell]]
name = "core"
layout = "build/gds/core.gds"
parasitics = "c"

[[spec]]
name = "hysteresis_mismatch"
figure = "hysteresis.hyst_mv"
min = 3
unit = "mV"
samples = 3
corners = ["tt_1v80_27C", "ff_1v98_70C"]
reason = "mismatch at the fast corner as well"
about = "Comparator hysteresis in every mismatch sample"
