name = "grid"
kind = "mesh"
supply = []
path_step_um = 10.0

[tap]
load_ff = 50.0

[[stack]]
net = "VPWR"
bottom = "met1"
top = "met4"

[[wire]]
net = "VPWR"
layer = "met1"
width_um = 0.48
from_um = [0.0, 0.0]
to_um = [40.0, 0.0]

[[wire]]
net = "VPWR"
layer = "met1"
width_um = 0.48
from_um = [0.0, 10.88]
to_um = [40.0, 10.88]

[[wire]]
net = "VPWR"
layer = "met4"
width_um = 1.6
from_um = [0.0, -5.0]
to_um = [0.0, 15.88]

[[wire]]
net = "VPWR"
layer = "met4"
width_um = 1.6
from_um = [40.0, -5.0]
to_um = [40.0, 15.88]

[[port]]
name = "pad0"
net = "VPWR"
role = "pad"
layer = "met4"
at_um = [0.0, 15.88]

[[port]]
name = "tap0"
net = "VPWR"
role = "tap"
at_um = [20.0, 0.0]

[[port]]
name = "tap1"
net = "VPWR"
role = "tap"
at_um = [20.0, 10.88]
