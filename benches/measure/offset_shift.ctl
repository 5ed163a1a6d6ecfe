* offset searches at Vcm 0.6, 0.15, 0.075 and 0.005 V in one run, each offset and each shift from 0.6 V

.control
set shifts = 1
alterparam common = 0.6
.endc
.include floating_offset.ctl

.control
if $searched
  set base = "$trip"
else
  set shifts = 0
end
alterparam common = 0.15
.endc
.include floating_offset.ctl

.control
if $searched
  set offset150 = "$trip"
  let shift = $trip - $base
  set shift150 = "$&shift"
else
  set shifts = 0
end
alterparam common = 0.075
.endc
.include floating_offset.ctl

.control
if $searched
  set offset75 = "$trip"
  let shift = $trip - $base
  set shift75 = "$&shift"
else
  set shifts = 0
end
alterparam common = 0.005
.endc
.include floating_offset.ctl

.control
if $searched
  set offset5 = "$trip"
  let shift = $trip - $base
  set shift5 = "$&shift"
else
  set shifts = 0
end

if $shifts
  echo "offset_600_mv = $base"
  echo "offset_150_mv = $offset150"
  echo "offset_75_mv = $offset75"
  echo "offset_5_mv = $offset5"
  echo "shift_150_mv = $shift150"
  echo "shift_75_mv = $shift75"
  echo "shift_5_mv = $shift5"
else
  echo "an offset search failed, so no shift is printed"
end
.endc
