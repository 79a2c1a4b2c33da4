* ipmor bus play-back: $title
.include header.spice
.include cells.spice
.include network.spice
.options klu
$parameters
VPWR vpwr 0 {vdd}
$drivers
$receivers
Xnetwork $ports 0 $subcircuit
.save $vectors
.control
set filetype=binary
$runs
.endc
.end
