set gds_file build/gds/csa.gds
set lef_file build/lef/csa.lef

# ABSTRACT
# Everything but the pins is hidden under one obstruction per layer, because
# the block is placed whole and nothing is routed through it.
if {[catch {
    gds read $gds_file
    if {[cellname list exists csa] eq 0} {
        error "$gds_file holds no cell csa"
    }
    load csa
    set partial [file rootname $lef_file].part.lef
    lef write $partial -hide
    file rename -force $partial $lef_file
    puts "lef: wrote $lef_file"
} message]} {
    puts stderr "lef: $message"
    exit 1
}
quit -noprompt
