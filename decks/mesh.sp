* ipmor mesh play-back: $title
.include header.spice
.include cells.spice
.include network.spice
.options klu
$parameters
VPWR vdd 0 {vdd}
$drivers
$loads
Xnetwork $ports vdd $subcircuit
.save $vectors
.control
set filetype=binary
$runs
.endc
.end
