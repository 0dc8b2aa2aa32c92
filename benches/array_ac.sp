first integrator array, effective unit capacitance by AC drive
* Each unit's bottom plate is driven alone through its reference switch while every other
* bottom plate sits on the quiet reference; both summing nodes are held at VCMI and read.

.param vcmi=0.5

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vrp vrefp_src 0 dc {vdd/2+0.5} ac 0
Rrp vrefp_src vrefp 25
Crp vrefp 0 100p
Vrn vrefn_src 0 dc {vdd/2-0.5}
Rrn vrefn_src vrefn 25
Crn vrefn 0 100p
Vci vcmi 0 {vcmi}
Vin vin 0 {vdd/2}

* HELD SUMMING NODES
Vsp sump 0 {vcmi}
Vsn sumn 0 {vcmi}

* PHASE: integrate, references on the bottom plates
Vph1 ph1 0 0
Vph1d ph1d 0 0
Vph1db ph1db 0 {vdd}
Vph2 ph2 0 {vdd}

* UNIT GATES
* pos_enb low puts a P bottom plate on vrefp, neg_enb low an N bottom plate on vrefp;
* neg_en high puts a P plate on vrefn, pos_en high an N plate on vrefn
Vpe0 pos_en0 0 {vdd}
Vpe1 pos_en1 0 {vdd}
Vpe2 pos_en2 0 {vdd}
Vpe3 pos_en3 0 {vdd}
Vpe4 pos_en4 0 {vdd}
Vpe5 pos_en5 0 {vdd}
Vpe6 pos_en6 0 {vdd}
Vpe7 pos_en7 0 {vdd}
Vpb0 pos_enb0 0 {vdd}
Vpb1 pos_enb1 0 {vdd}
Vpb2 pos_enb2 0 {vdd}
Vpb3 pos_enb3 0 {vdd}
Vpb4 pos_enb4 0 {vdd}
Vpb5 pos_enb5 0 {vdd}
Vpb6 pos_enb6 0 {vdd}
Vpb7 pos_enb7 0 {vdd}
Vne0 neg_en0 0 {vdd}
Vne1 neg_en1 0 {vdd}
Vne2 neg_en2 0 {vdd}
Vne3 neg_en3 0 {vdd}
Vne4 neg_en4 0 {vdd}
Vne5 neg_en5 0 {vdd}
Vne6 neg_en6 0 {vdd}
Vne7 neg_en7 0 {vdd}
Vnb0 neg_enb0 0 {vdd}
Vnb1 neg_enb1 0 {vdd}
Vnb2 neg_enb2 0 {vdd}
Vnb3 neg_enb3 0 {vdd}
Vnb4 neg_enb4 0 {vdd}
Vnb5 neg_enb5 0 {vdd}
Vnb6 neg_enb6 0 {vdd}
Vnb7 neg_enb7 0 {vdd}

Xdut vin vin vrefp vrefn vcmi sump sumn ph1 ph1d ph1db ph2
+ pos_en0 pos_en1 pos_en2 pos_en3 pos_en4 pos_en5 pos_en6 pos_en7
+ pos_enb0 pos_enb1 pos_enb2 pos_enb3 pos_enb4 pos_enb5 pos_enb6 pos_enb7
+ neg_en0 neg_en1 neg_en2 neg_en3 neg_en4 neg_en5 neg_en6 neg_en7
+ neg_enb0 neg_enb1 neg_enb2 neg_enb3 neg_enb4 neg_enb5 neg_enb6 neg_enb7
+ vdd 0 cdac1

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
alter vrp acmag=1
let supply = 0
set previous = "$curplot"
op
strcmp same "$curplot" "$previous"
if $same = 0
  echo "ERROR: operating point failed"
  quit 1
end
let supply = v(vdd)
echo "side unit frequency i_sump i_sumn" > array_ac.dat

* P units
foreach unit 0 1 2 3 4 5 6 7
  alter vpb$unit dc=0
  alter vne$unit dc=0
  set previous = "$curplot"
  ac lin 1 1meg 1meg
  strcmp same "$curplot" "$previous"
  if $same = 0
    echo "ERROR: AC drive of unit $unit failed"
    quit 1
  end
  let isump = imag(i(vsp))
  let isumn = imag(i(vsn))
  echo "p $unit 1e6 $&isump $&isumn" >> array_ac.dat
  alter vpb$unit dc=$&supply
  alter vne$unit dc=$&supply
end

* N units
foreach unit 0 1 2 3 4 5 6 7
  alter vnb$unit dc=0
  alter vpe$unit dc=0
  set previous = "$curplot"
  ac lin 1 1meg 1meg
  strcmp same "$curplot" "$previous"
  if $same = 0
    echo "ERROR: AC drive of unit $unit failed"
    quit 1
  end
  let isump = imag(i(vsp))
  let isumn = imag(i(vsn))
  echo "n $unit 1e6 $&isump $&isumn" >> array_ac.dat
  alter vnb$unit dc=$&supply
  alter vpe$unit dc=$&supply
end
.endc
.end
