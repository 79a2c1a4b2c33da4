proc say {text} {
    puts "ipmor: $text"
    flush stdout
}

if {[catch {
    foreach name {IPMOR_CELL IPMOR_SPICE} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set cell $::env(IPMOR_CELL)

    # the layout is a copy in the work folder, so every extraction file stays there
    load $cell
    select top cell
    say "loaded $cell"

    # devices and lumped capacitance
    extract style ngspice()
    extract do resistance
    extract all

    # resistance networks of the nets that touch device terminals
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist all
    say "extracted $cell with resistance"

    ext2spice lvs
    ext2spice format ngspice
    ext2spice cthresh 0
    ext2spice extresist on
    ext2spice subcircuit top on
    ext2spice -o $::env(IPMOR_SPICE)
    say "wrote [file tail $::env(IPMOR_SPICE)]"
} message]} {
    puts "ipmor-error: $message"
    exit 2
}
exit 0
