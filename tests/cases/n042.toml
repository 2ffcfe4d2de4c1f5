include = "signoff/ibtrim.limits.toml"
name = "n042"

[library]
cells = ["ibt_case_n042"]
layout = "build/tests/n042/gds/{cell}.gds"
schematic = "tests/cases/{cell}.cdl"
lef = ["build/tests/n042/lef/{cell}.lef", "build/tests/n042/lef/ibtrim_site.lef"]
tap = "ibt_tap_1"
