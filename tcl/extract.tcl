# inputs
foreach name {IPMOR_LEF IPMOR_DEF IPMOR_RULES IPMOR_SPEF IPMOR_MAX_RES IPMOR_COUPLING_THRESHOLD IPMOR_LEF_RES} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts "ipmor-error: $name is not set"
        exit 2
    }
}

# geometry
read_lef -tech $::env(IPMOR_LEF)
read_def $::env(IPMOR_DEF)
puts "ipmor: read [file tail $::env(IPMOR_DEF)]"

# parasitics; the rules hold one width per layer, so a net of wide wires takes its
# resistance from the tech LEF's sheet resistance and its drawn widths
set options [list -ext_model_file $::env(IPMOR_RULES) \
    -max_res $::env(IPMOR_MAX_RES) \
    -coupling_threshold $::env(IPMOR_COUPLING_THRESHOLD)]
if {$::env(IPMOR_LEF_RES) eq "1"} {
    lappend options -lef_res
}
extract_parasitics {*}$options
puts "ipmor: extracted with [file tail $::env(IPMOR_RULES)] (lef_res $::env(IPMOR_LEF_RES))"

write_spef $::env(IPMOR_SPEF)
puts "ipmor: wrote [file tail $::env(IPMOR_SPEF)]"
