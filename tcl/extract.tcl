# inputs
foreach name {IPMOR_LEF IPMOR_DEF IPMOR_RULES IPMOR_SPEF IPMOR_MAX_RES IPMOR_COUPLING_THRESHOLD} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts "ipmor-error: $name is not set"
        exit 2
    }
}

# geometry
read_lef -tech $::env(IPMOR_LEF)
read_def $::env(IPMOR_DEF)
puts "ipmor: read [file tail $::env(IPMOR_DEF)]"

# parasitics
extract_parasitics \
    -ext_model_file $::env(IPMOR_RULES) \
    -max_res $::env(IPMOR_MAX_RES) \
    -coupling_threshold $::env(IPMOR_COUPLING_THRESHOLD)
puts "ipmor: extracted with [file tail $::env(IPMOR_RULES)]"

write_spef $::env(IPMOR_SPEF)
puts "ipmor: wrote [file tail $::env(IPMOR_SPEF)]"
