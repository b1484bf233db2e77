* m2_wire: one Metal2 wire and nothing else
.subckt m2_wire W
.ends m2_wire
