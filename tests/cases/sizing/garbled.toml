# A sizing table with a broken line.
[cs_unit
primitive = "cs_unit"
