On-resistance of the first array's switches over the signal range

* SUPPLY
Vdd vdd 0 {vdd}

* BOTTOM PLATE TRANSMISSION GATE
* same devices and sizes as the input switch of cdac1_unit, gates fully on
Vsignal signal 0 0.9
Vdrop signal far 1m
XMin signal vdd far 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMip signal 0 far vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58

* TOP PLATE SWITCH TO VCMI
Vcmi cmi 0 0.5
Vcmi_drop cmi top 1m
XMcp cmi vdd top 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58

.control
set num_threads=1
dc vsignal 0.3 1.5 0.01
let ron = 1e-3 / abs(i(vdrop))
let ron_top = 1e-3 / abs(i(vcmi_drop))
let ron_max_ohm = vecmax(ron)
let ron_top_max_ohm = vecmax(ron_top)
if length(ron) ne 121
  echo "ERROR: the sweep does not have 121 points"
  quit 1
end
if ron_max_ohm > 1e6
  echo "ERROR: the transmission gate does not conduct somewhere in 0.3 to 1.5 V"
  quit 1
end
echo "ron_max_ohm = $&ron_max_ohm"
echo "ron_top_max_ohm = $&ron_top_max_ohm"
.endc

.end
