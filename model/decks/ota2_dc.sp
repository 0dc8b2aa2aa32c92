ota2_dc: OTA2 DC gain against differential output level, out to its 40 dB edge
.control
set num_threads=1
set gain_edge_search
.endc
.include $ROOT/model/decks/ota2_gain.spice
.end
