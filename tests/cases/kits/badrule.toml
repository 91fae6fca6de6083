# A rule without its value.
[kit]
name = "badrule"
grid_um = 0.005
dbu_um = 0.001
[layers]
poly = [66, 20]
[rules]
poly_space = {rule = "poly.2"}
[devices.nmos]
model = "m"
implant = "nsdm"
tap_implant = "psdm"
w_min = 0.42
l_min = 0.5
l_max = 20
