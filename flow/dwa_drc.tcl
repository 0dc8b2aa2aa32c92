# MAGIC FULL DRC OF THE ROUTED GDS
# The design is read from the GDS that the flow streamed, standard cells included, so the
# kit's full rules see exactly what would be taped out.
drc off
gds read $env(DWA_GDS)
load dwa
select top cell
drc style drc(full)
drc euclidean on
drc on
drc check
drc catchup
puts "magic drc errors [drc list count total]"
foreach {rule boxes} [drc listall why] {
  puts "magic drc rule $rule: [llength $boxes]"
}
quit -noprompt
