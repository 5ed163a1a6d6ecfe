* switch bench measurement: on-resistance in transient, hold droop, device stress

.csparam vdd_level={vdd}
.csparam channel_vt={channel_vt}

* on-resistance from the second analysis
.control
setplot tran2
.endc

.include ron.ctl

.control

* hold droop, high plate after the first hold edge and low plate after the second
setplot tran1
* The window stops 0.5 ns short of the next track start and is scaled to 75 ns.
let failures = 0
let hold_high = first_track + sample_length
let hold_low = hold_high + period_length
let high_start = -1e3
let high_end = -1e3
let low_start = -1e3
let low_end = -1e3
let t1 = hold_high + 2n
let t2 = hold_high + period_length - sample_length - 0.5n
meas tran high_start find v(step_top) at=$&t1
meas tran high_end find v(step_top) at=$&t2
let t1 = hold_low + 2n
let t2 = hold_low + period_length - sample_length - 0.5n
meas tran low_start find v(step_top) at=$&t1
meas tran low_end find v(step_top) at=$&t2
let window = t2 - t1
* Plates that were never sampled apart hold still and fake a perfect switch.
if high_start - low_start lt 0.5*vref_level or low_start lt -10 or high_end lt -10 or low_end lt -10
  let failures = failures + 1
end
if failures gt 0
  echo "the plate was not sampled at both ends of the range, so no droop is printed"
else
  let droop_high = abs(high_end - high_start)/9.375m*75n/window
  let droop_low = abs(low_end - low_start)/9.375m*75n/window
  * Sign-off judges every value printed under a name, so droop_lsb is printed for each end.
  echo "droop_high_lsb = $&droop_high"
  echo "droop_low_lsb = $&droop_low"
  echo "droop_lsb = $&droop_high"
  echo "droop_lsb = $&droop_low"
end

* largest terminal-pair voltage of any device, from 0.5 ns before each track start after a
* full-scale step to 0.5 ns before its hold edge, and separately over the hold edges that follow
* Gate to body counts only while no channel exists, taken as the gate less than channel_vt
* beyond both channel ends.
let failures = 0
let words = $#stress_table
let rows = floor(words/5)
if words eq 0 or words ne 5*rows
  let failures = failures + 1
  let rows = 0
end
let track_a = first_track + period_length
let track_b = track_a + period_length
let hold_a = track_a + sample_length
let hold_b = track_b + sample_length
let track_window = ((time ge track_a - 0.5n) and (time le hold_a - 0.5n)) + ((time ge track_b - 0.5n) and (time le hold_b - 0.5n))
let hold_window = ((time gt hold_a - 0.5n) and (time le hold_a + 5n)) + ((time gt hold_b - 0.5n) and (time le hold_b + 5n))
let worst = 0
let worst_hold = 0
let row = 0
repeat $&rows
  let column = 5*row + 1
  set kind = $stress_table[$&column]
  let column = column + 1
  set drain = $stress_table[$&column]
  let column = column + 1
  set gate = $stress_table[$&column]
  let column = column + 1
  set source = $stress_table[$&column]
  let column = column + 1
  set body = $stress_table[$&column]
  let vd = 0
  let vg = 0
  let vs = 0
  let vb = 0
  let vd = v($drain)
  let vg = v($gate)
  let vs = v($source)
  let vb = v($body)
  let samples = length(time)
  strcmp is_n $kind n
  strcmp is_p $kind p
  if $is_n ne 0 and $is_p ne 0
    let failures = failures + 1
  else
    if length(vd) ne samples or length(vg) ne samples or length(vs) ne samples or length(vb) ne samples
      let failures = failures + 1
    else
      if $is_n eq 0
        let channel = ((vg - vs) gt channel_vt) + ((vg - vd) gt channel_vt)
      else
        let channel = ((vs - vg) gt channel_vt) + ((vd - vg) gt channel_vt)
      end
      let pair = abs(vg - vs)
      let other = abs(vg - vd)
      let pair = pair + (other - pair)*(other gt pair)
      let other = abs(vd - vs)
      let pair = pair + (other - pair)*(other gt pair)
      let other = abs(vd - vb)
      let pair = pair + (other - pair)*(other gt pair)
      let other = abs(vs - vb)
      let pair = pair + (other - pair)*(other gt pair)
      let other = abs(vg - vb)*(channel eq 0)
      let pair = pair + (other - pair)*(other gt pair)
      let seen = vecmax(pair*track_window)
      let seen_hold = vecmax(pair*hold_window)
      if seen gt worst
        let worst = seen
        let worst_row = row + 1
        set worst_device = "$kind $drain $gate $source $body"
        let gs = vecmax(abs(vg - vs)*track_window)
        let gd = vecmax(abs(vg - vd)*track_window)
        let ds = vecmax(abs(vd - vs)*track_window)
        let db = vecmax(abs(vd - vb)*track_window)
        let sb = vecmax(abs(vs - vb)*track_window)
        let gb = vecmax(abs(vg - vb)*(channel eq 0)*track_window)
        set worst_pairs = "gs $&gs gd $&gd ds $&ds db $&db sb $&sb gb $&gb"
      end
      if seen_hold gt worst_hold
        let worst_hold = seen_hold
        let worst_hold_row = row + 1
        set worst_hold_device = "$kind $drain $gate $source $body"
      end
    end
  end
  let row = row + 1
end
* A live circuit puts at least a quarter of VDD across some pair.
if worst lt 0.25*vdd_level or worst_hold lt 0.25*vdd_level
  let failures = failures + 1
end
if failures gt 0
  echo "$&failures stress table entries were malformed or named missing nodes, or nothing moved, so no stress is printed"
else
  let stress_ratio = worst/vdd_level
  let hold_ratio = worst_hold/vdd_level
  echo "largest pair at track start on device $&worst_row ($worst_device): $worst_pairs"
  echo "largest pair at the hold edge on device $&worst_hold_row ($worst_hold_device)"
  echo "stress_v = $&worst"
  echo "stress_over_vdd = $&stress_ratio"
  echo "hold_stress_v = $&worst_hold"
  echo "hold_stress_over_vdd = $&hold_ratio"
end
.endc
