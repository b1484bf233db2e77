# One Metal2 wire for the hand check of the wiring table: signoff extract tests/cases/wiring/m2_wire.toml --to DIR
kind = "analog"
kit = "ihp-sg13g2"

[[cell]]
name = "m2_wire"
layout = "tests/cases/wiring/m2_wire.gds"
schematic = "tests/cases/wiring/m2_wire_schematic.spice"
ports = "W"
parasitics = "c"
