* ipmor holding resistance: $title
.include header.spice
.include cells.spice
.options klu
VPWR vpwr 0 {vdd}
Vin in 0 $input
Xcell $pins $cell
Vforce out 0 $forced
.control
op
print i(Vforce)
.endc
.end
