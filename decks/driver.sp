* ipmor driver: $title
.include header.spice
.include cells.spice
.options klu
$parameters
VPWR vpwr 0 {vdd}
Vin in 0 PWL(0 {a} $start {a} {$start+r} {b})
Xcell $pins $cell
$load
.save $vectors
.control
set filetype=binary
$runs
.endc
.end
