# A rule table with a broken line: the loader must refuse it.
[kit]
name = "garbled"
grid_um = 0.005
[rules
poly_space = {um = 0.21, rule = "poly.2"}
