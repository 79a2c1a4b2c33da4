proc step {text} {
    puts "ipmor: $text"
    flush stdout
}

proc input {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

if {[catch {
    # inputs
    set lef [input IPMOR_LEF]
    set def [input IPMOR_DEF]
    set cell [input IPMOR_CELL]
    set mag [input IPMOR_MAG]
    set gds [input IPMOR_GDS]
    set generator [input IPMOR_GENERATOR]
    set workdir [input IPMOR_WORKDIR]
    set styles [input IPMOR_STYLES]

    # geometry
    lef read $lef
    def read $def -labels
    load $cell
    step "read [file tail $def] into cell $cell"

    # design rules; listall searches only the cursor box, which is grown past the cell
    # because an error strip can lie just outside the drawn shapes
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    select top cell
    box grow c 2um
    set scale [cif scale out]
    set errors 0
    foreach {rule boxes} [drc listall why] {
        foreach area $boxes {
            set microns [lmap value $area {expr {$value * $scale}}]
            puts "ipmor-drc: $rule | $microns"
        }
        incr errors [llength $boxes]
    }
    set total [drc list count total]
    flush stdout
    if {$errors > 0 || $total > 0} {
        puts "ipmor-error: $errors DRC errors listed and $total counted in $cell"
        exit 3
    }
    step "DRC clean"

    # lumped capacitance, one extraction style per rc corner
    foreach {rc style} $styles {
        set folder [file join $workdir magic_$rc]
        file mkdir $folder
        cd $folder
        extract style $style
        extract do capacitance
        extract do coupling
        extract no resistance
        extract all
        ext2spice format ngspice
        ext2spice cthresh 0
        ext2spice -o [file join $workdir magic.$rc.spice]
        step "extracted lumped capacitance with $style for rc $rc"
    }

    # layout and stream
    property generator $generator
    save $mag
    step "saved [file tail $mag]"
    gds write $gds
    step "wrote [file tail $gds]"
} message]} {
    puts "ipmor-error: $message"
    exit 2
}
exit 0
