name = "pair"
kind = "bus"
supply = ["VGND"]
path_step_um = 50.0

[receiver]
cell = "sky130_fd_sc_hd__dfxtp_1"
pin = "D"

# one rail crossing under both wires
[rails]
layer = "met1"
nets = ["VGND"]
direction = "vertical"
width_um = 0.48
pitch_um = 2.72
first_um = 50.0
count = 1
span_um = [-1.5, 1.78]

[[wire]]
net = "bus0"
layer = "met2"
width_um = 0.14
from_um = [0.0, 0.0]
to_um = [100.0, 0.0]

[[wire]]
net = "bus1"
layer = "met2"
width_um = 0.14
from_um = [0.0, 0.28]
to_um = [100.0, 0.28]

[[port]]
name = "bus0_drv"
net = "bus0"
role = "driver"
at_um = [0.0, 0.0]

[[port]]
name = "bus0_far"
net = "bus0"
role = "receiver"
at_um = [100.0, 0.0]

[[port]]
name = "bus1_drv"
net = "bus1"
role = "driver"
at_um = [0.0, 0.28]

[[port]]
name = "bus1_far"
net = "bus1"
role = "receiver"
at_um = [100.0, 0.28]
