include = "signoff/ibtrim.limits.toml"
name = "functions"

[library]
cells = ["ibt_case_aoi21", "ibt_case_oai21", "ibt_case_tgmux", "ibt_case_latch2", "ibt_tap_1"]
layout = "build/tests/functions/gds/{cell}.gds"
schematic = "tests/cases/{cell}.cdl"
lef = ["build/tests/functions/lef/{cell}.lef", "lef/ibtrim_site.lef"]
verilog = ""
tap = "ibt_tap_1"

[[cell]]
name = "ibt_tap_1"
schematic = "cdl/ibt_tap_1.cdl"
