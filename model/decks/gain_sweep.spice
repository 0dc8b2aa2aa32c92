.control
set num_threads=1

* GAIN AGAINST OUTPUT LEVEL
* Each side is stepped out from zero in 50 mV over the judged range. With gain_edge_search set,
* it goes on until the gain falls below 40 dB, and the edge is interpolated in dB between the
* last two levels. A level that the servo cannot hold within 1 mV leaves the OTA less than 20 dB
* of gain, so it ends the side at the level before it, except inside the judged range, where
* it is an error.
setplot const
let judged = $gain_judged_v
let searching_edge = 0
if $?gain_edge_search
  let searching_edge = 1

  * Every operating point starts from zero. Going straight to gmin stepping with a gmin factor
  * of 3 finds the same points in a fifth of the time, since a plain Newton start fails at most
  * levels and the default factor of 10 often falls back to true gmin stepping. The benches
  * keep the defaults, which suit their larger networks better.
  option noopiter gminfactor=3
end
let sweep_level = vector(100) * 0
let sweep_gain = vector(100) * 0
let sweep_count = 0
let positive_count = 0
let edge = vector(2) * 0
let dc_gain = 0
let side_index = 0
while side_index < 2
  let side = 1 - 2 * side_index
  let step_index = side_index
  let last_gain = 0
  let searching = 1
  if side_index = 1 & searching_edge > 0 & dc_gain < 40
    let searching = 0
  end
  while searching > 0
    let level = side * step_index * 0.05
    alter vset dc = $&level
    set previous = "$curplot"
    op
    strcmp same "$curplot" "$previous"
    if $same = 0
      echo "ERROR: operating point at $&level V failed"
      quit 1
    end
    set reached = 0
    set gain_text = 0
    let miss = abs(v(outp_g) - v(outn_g) - level)
    if miss <= 0.001
      set reached = 1
      set previous = "$curplot"
      ac lin 1 10 10
      strcmp same "$curplot" "$previous"
      if $same = 0
        echo "ERROR: gain point at $&level V failed"
        quit 1
      end
      let gain = db(mag((v(outp_g) - v(outn_g))/(v(inp_g) - v(inn_g))))
      set gain_text = "$&gain"
    end
    setplot const
    let gain = $gain_text

    * unreached level
    if $reached = 0
      if abs(level) < judged + 1e-6
        echo "ERROR: output held more than 1 mV away from $&level V"
        quit 1
      end
      let edge[side_index] = (step_index - 1) * 0.05
      let searching = 0
    end

    * reached level
    if $reached = 1
      let sweep_level[sweep_count] = level
      let sweep_gain[sweep_count] = gain
      let sweep_count = sweep_count + 1
      if step_index = 0
        let dc_gain = gain
      end
      if searching_edge > 0 & gain < 40
        let edge[side_index] = 0
        if step_index > 0
          let edge[side_index] = (step_index - 1 + (last_gain - 40) / (last_gain - gain)) * 0.05
        end
        let searching = 0
      end
      let last_gain = gain
      let step_index = step_index + 1
      if searching_edge = 0 & step_index * 0.05 > judged + 1e-6
        let searching = 0
      end
      if step_index > 40
        echo "ERROR: gain still at least 40 dB at 2 V"
        quit 1
      end
    end
  end
  if side_index = 0
    let positive_count = sweep_count
  end
  let side_index = side_index + 1
end
alter vset dc = 0

* FIGURES
* Levels in ascending order, the negative side first
let gain_min = dc_gain
let negative_count = sweep_count - positive_count
let index = 0
while index < sweep_count
  if index < negative_count
    let k = sweep_count - 1 - index
  else
    let k = index - negative_count
  end
  let level = sweep_level[k]
  let gain = sweep_gain[k]
  set index_text = "$&index"
  echo "level_{$index_text}_v = $&level"
  echo "gain_{$index_text}_db = $&gain"
  if abs(level) < judged + 1e-6 & gain < gain_min
    let gain_min = gain
  end
  let index = index + 1
end
let gain_drop = dc_gain - gain_min
echo "dc_gain_db = $&dc_gain"
echo "gain_min_db = $&gain_min"
echo "gain_drop_db = $&gain_drop"
if searching_edge > 0
  let swing = min(edge[0], edge[1])
  echo "swing_v = $&swing"
end
.endc
