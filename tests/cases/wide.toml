name = "wide"
kind = "bus"
supply = []
path_step_um = 10.0
resistance = "tech_lef"

[receiver]
cell = "sky130_fd_sc_hd__dfxtp_1"
pin = "D"

[[wire]]
net = "line"
layer = "met1"
width_um = 0.48
from_um = [0.0, 0.0]
to_um = [100.0, 0.0]

[[port]]
name = "line_drv"
net = "line"
role = "driver"
at_um = [0.0, 0.0]

[[port]]
name = "line_far"
net = "line"
role = "receiver"
at_um = [100.0, 0.0]
