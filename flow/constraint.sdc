# CLOCKS
# clk200 is clk100 doubled from the same source with rising edges aligned, so the two are timed
# as one synchronous pair. Each DQ's wclk runs at the clk200 rate with an unknown phase.
create_clock -name clk100 -period 10.0 [get_ports clk100]
create_clock -name clk200 -period 5.0 [get_ports clk200]

set dq_count [llength [get_ports wclk*]]
for {set i 0} {$i < $dq_count} {incr i} {
  create_clock -name wclk$i -period 5.0 [get_ports "wclk\[$i\]"]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT BUDGETS
set clk100_inputs [get_ports {reg_addr* reg_write reg_wdata* tx_data* zq_cmp}]
set clk100_outputs [get_ports {reg_rdata* rx_data* rx_valid done fail div_rst pu_code* pd_code*
                               vref_code* delay_code* boost* zq_sel zq_swap zq_clk map_*}]

set_input_delay 2.0 -clock clk100 $clk100_inputs
set_output_delay 2.0 -clock clk100 $clk100_outputs
set_output_delay 1.0 -clock clk200 [get_ports ser_data*]
for {set i 0} {$i < $dq_count} {incr i} {
  set first [expr {8 * $i}]
  set word_bits {}
  for {set bit $first} {$bit < $first + 8} {incr bit} {
    lappend word_bits "rx_word\[$bit\]"
  }
  set_input_delay 1.0 -clock wclk$i [get_ports $word_bits]
}

# RESET SYNCHRONISERS
# rst_n and the FIFO hold reach their own clock domains only through reset_sync.
set_false_path -from [get_ports rst_n]
for {set i 0} {$i < $dq_count} {incr i} {
  set_false_path -from [get_clocks clk100] -to [get_clocks wclk$i]
}

# FIFO CROSSING
# The read side starts only after bit_sync has seen the writing flag, so an entry is stable for more
# than two wclk periods before clk200 reads it. The entries are held to one clk200 period as a
# maximum delay, the flag's first synchroniser stage is not timed, and no hold check applies.
set start_sync_first [get_cells -hierarchical {*start_sync.stages?0?*}]
for {set i 0} {$i < $dq_count} {incr i} {
  set_max_delay 5.0 -from [get_clocks wclk$i] -to [get_clocks clk200]
  set_false_path -hold -from [get_clocks wclk$i] -to [get_clocks clk200]
}
set_false_path -to $start_sync_first

# ZQ COMPARATOR
# zq_cmp is read two clk100 cycles after zq_clk fires the comparator.
set_multicycle_path 2 -setup -from [get_ports zq_cmp]
set_multicycle_path 1 -hold -from [get_ports zq_cmp]
