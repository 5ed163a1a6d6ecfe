* held-open O1 difference at the cut over its own largest difference before its latch, second evaluation

.control
let half = 0.5*vsup
let latched = 0.9*vsup
let dcut = v(xa.xcore.o1p) - v(xa.xcore.o1n)
let dopen = v(xb.xcore.o1p) - v(xb.xcore.o1n)
let o1cm = 0.5*(v(xa.xcore.o1p) + v(xa.xcore.o1n))
let outcut = 0.5*(v(xa.outp) + v(xa.outn))
let outopen = 0.5*(v(xb.outp) + v(xb.outn))

* clock edge, cut and latch starts of the second evaluation
* Once a latch's outputs leave their reset level it kicks back onto O1, so the held-open difference
* is read only before its own latch starts. Both variants are the same circuit until STOP moves, so
* that difference at the cut over its largest value is at most 1.
let tedge = -1
let tcut = -1
let topen = -1
let tlatch = -1
meas tran tedge when v(clka)=$&half rise=2
meas tran tcut when v(xa.stop)=$&half rise=2
meas tran tlatch when outcut=$&latched fall=2
meas tran topen when outopen=$&latched fall=2
let tend = tedge + 0.5*tclk
let failures = (tedge lt 0) + (tcut lt tedge) + (tcut gt tend) + (tlatch lt tedge) + (topen lt tedge)

if failures eq 0
  let late = (tcut gt topen) + (tcut gt tlatch)
  let stop_ns = (tcut - tedge)*1e9
  let latch_ns = (tlatch - tedge)*1e9
  let open_latch_ns = (topen - tedge)*1e9
  if late gt 0
    echo "stop_ns = $&stop_ns"
    echo "latch_ns = $&latch_ns"
    echo "open_latch_ns = $&open_latch_ns"
    echo "STOP came after a latch left reset, so the cut is late and no cut-off timing is printed"
  else
    let peak = -1e3
    let tpeak = -1
    let open_cut = -1e3
    let cut_cut = -1e3
    let cmstop = -1e3
    meas tran peak max dopen from=$&tedge to=$&topen
    meas tran tpeak max_at dopen from=$&tedge to=$&topen
    meas tran open_cut find dopen at=$&tcut
    meas tran cut_cut find dcut at=$&tcut
    meas tran cmstop find o1cm at=$&tcut
    let failures = (peak lt -100) + (tpeak lt tedge) + (open_cut lt -100) + (cut_cut lt -100) + (cmstop lt -100)

    if failures eq 0 and peak gt 1e-4
      let cutoff_timing = open_cut/peak
      let cut_over_open_peak = cut_cut/peak
      let peak_ns = (tpeak - tedge)*1e9
      let open_peak_mv = peak*1e3
      let open_at_cut_mv = open_cut*1e3
      let cut_at_cut_mv = cut_cut*1e3
      echo "cutoff_timing = $&cutoff_timing"
      echo "cut_over_open_peak = $&cut_over_open_peak"
      echo "stop_ns = $&stop_ns"
      echo "latch_ns = $&latch_ns"
      echo "open_latch_ns = $&open_latch_ns"
      echo "peak_ns = $&peak_ns"
      echo "open_peak_mv = $&open_peak_mv"
      echo "open_at_cut_mv = $&open_at_cut_mv"
      echo "cut_at_cut_mv = $&cut_at_cut_mv"
      echo "o1_cm_stop_v = $&cmstop"
    else
      echo "no held-open O1 difference above 0.1 mV before its latch starts, so no cut-off timing is printed"
    end
  end
else
  echo "no second clock edge with a cut-off and both latches starting inside its evaluation, so no cut-off timing is printed"
end
.endc
