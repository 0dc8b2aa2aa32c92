ota1_dc: OTA1 DC gain against differential output level, out to its 40 dB edge
.control
set num_threads=1
set gain_edge_search
.endc
.include $ROOT/model/decks/ota1_gain.spice
.end
