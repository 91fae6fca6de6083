# Sizing tables that the library must refuse, one cell each (SKY130 numbers).
[narrow_unit]                 # w below the kit's minimum of 0.42 um
primitive = "cs_unit"
w = 0.3
l = 20
l_cascode = 1

[offgrid_unit]                # w off the 5 nm grid
primitive = "cs_unit"
w = 0.843
l = 20
l_cascode = 1

[unknown_param_unit]          # a parameter no primitive knows
primitive = "cs_unit"
w = 0.84
l = 20
l_cascode = 1
finger_pitch = 2

[short_unit]                  # l below the kit's minimum of 0.5 um
primitive = "cs_unit"
w = 0.84
l = 0.3
l_cascode = 1

[long_unit]                   # l beyond the models' longest bin of 20 um
primitive = "cs_unit"
w = 0.84
l = 25
l_cascode = 1

[crowded_array]               # more units than sites
primitive = "cs_array"
rows = 2
cols = 2
segments = [["A", 3], ["B", 2]]
w = 0.84
l = 20
l_cascode = 1

[unknown_primitive]
primitive = "resistor"
w = 1

[small_mos]                   # a small fingered MOS that must build
primitive = "mos"
w = 0.84
l = 0.5
nf = 4
dummies = 1

[small_array]                 # a 4 x 4 array that must build
primitive = "cs_array"
rows = 4
cols = 4
segments = [["D1", 1], ["D2", 2], ["D4", 4], ["D8", 8]]
w = 0.84
l = 20
l_cascode = 1

[clashing_array]              # a segment named like a port of the array
primitive = "cs_array"
rows = 2
cols = 2
segments = [["VS", 2]]
w = 0.84
l = 20
l_cascode = 1
