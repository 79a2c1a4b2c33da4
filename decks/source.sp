* ipmor fitted sources: $title
.include network.spice
.options klu
$sources
$receivers
Xnetwork $ports 0 $subcircuit
.save $vectors
.control
set filetype=binary
$runs
.endc
.end
