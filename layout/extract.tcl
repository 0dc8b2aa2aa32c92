# Capacitance-only extraction with parallel devices merged, for a cell's extracted key.
# The cell is flattened first. Extracted through the generator subcells, a diffusion shared
# across a subcell edge was counted twice on some nodes and once on their mirror images
# (the comparator's reset_drain carried 2.9 um2 against 2.03 um2 on set_drain).
crashbackups stop
if {[catch {
    drc off
    gds read $env(GDS)
    load $env(CELL)
    flatten flat_cell
    load flat_cell
    cellname delete $env(CELL)
    cellname rename flat_cell $env(CELL)
    load $env(CELL)
    select top cell
    expand
    extract do local
    extract do capacitance
    extract do coupling
    extract no resistance
    extract do aliases
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice merge aggressive
    ext2spice -o $env(CELL).spice
} problem]} {
    puts "extract: $problem"
    quit -noprompt
    exit 1
}
puts "extract: done"
quit -noprompt
