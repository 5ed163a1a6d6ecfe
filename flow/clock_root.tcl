# Single clock buffer for sar_logic, placed at the CLK pin before CTS

set block [ord::get_db_block]
set microns [$block getDbUnitsPerMicron]
set pin [[$block findBTerm CLK] getBBox]
set location [list [expr {([$pin xMin] + [$pin xMax]) / 2.0 / $microns}] \
                   [expr {([$pin yMin] + [$pin yMax]) / 2.0 / $microns}]]

insert_buffer -buffer_cell sky130_fd_sc_hd__clkbuf_16 -net CLK -location $location \
  -buffer_name clock_root -net_name clock_leaf

# TritonCTS skips a net that already has a clock buffer, and so never marks the clock propagated.
# Hold repair after CTS would otherwise see an ideal clock and pad the outputs.
set_propagated_clock [all_clocks]
