# Capacitance-only extraction with parallel devices merged, for a cell's extracted key.
crashbackups stop
if {[catch {
    drc off
    gds read $env(GDS)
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
