# The bank's logic at 200 MHz (bank_ctrl with its column captures, or bank_ctrl alone)

set period 5.0

create_clock -name clk -period $period [get_ports clk]

# A request is an edge at any time, so fgrst_req clocks fg_pending on its own
create_clock -name fgrst_req -period 1600.0 [get_ports fgrst_req]

# Comparator answers
# Each column's comparator output closes that column's capture latches, so
# the cmp ports carry a clock of their own, in step with clk. An answer comes
# 0.3 ns after the clk edge at the earliest, which is less than the block's
# own latency from clk to a column's cmp_clk plus the comparator's fastest
# decision, and 4.5 ns at the latest (the column's clock 2.5 ns after clk, as
# its output delay below allows, and a 1 mV decision at ss, 2.03 ns). The
# bus must have settled at every capture latch before the earliest answer to
# the next count.
set columns {}
foreach port [all_inputs] {
  if {[regexp {^cmp\[[0-9]+\]$} [get_full_name $port]]} {
    lappend columns $port
  }
}
if {[llength $columns]} {
  create_clock -name cmp -period $period -waveform [list 0.0 [expr {$period / 2}]] $columns
  set_clock_latency -source -early 0.3 [get_clocks cmp]
  set_clock_latency -source -late 4.5 [get_clocks cmp]
  set comparator_clock cmp
} else {
  set comparator_clock {}
}

# Outputs, comparator clocks apart
set comparator_clocks {}
set data_outputs {}
foreach port [all_outputs] {
  if {[string match cmp_clk* [get_full_name $port]]} {
    lappend comparator_clocks $port
  } else {
    lappend data_outputs $port
  }
}
set_output_delay -clock clk -max 1.0 $data_outputs
set_output_delay -clock clk -min 0.0 $data_outputs

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# A comparator clock must reach its column within half a period of the clk
# edge, so that a 1 mV decision at ss still lands before the next edge, when
# the column's clock gate closes. Each edge of the pulse is held to the clk
# edge that makes it.
set_output_delay -clock clk -rise -max [expr {$period / 2}] $comparator_clocks
set_output_delay -clock clk -rise -min 0.0 $comparator_clocks
set_output_delay -clock clk -clock_fall -fall -max [expr {$period / 2}] -add_delay $comparator_clocks
set_output_delay -clock clk -clock_fall -fall -min 0.0 -add_delay $comparator_clocks

# A gate latch moves only while its clock is low, when the AND after it holds
# the comparator clock low. Its gating check at the AND stands for this path.
set_false_path -from [get_cells -quiet {*cmp_gate$* *column_gate$*}] -to $comparator_clocks

# rst_n is asynchronous to clk, so it keeps a bound of one period and no hold
# check.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay $period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Divided and gated clocks
# They are created only once the tree of clk is built, so that the tree
# builder leaves the ripple stages alone. Each sits on a gate after its
# register, never on the register output. clock_gate walks back from a clock
# pin over the buffers that the flow put after that gate.
proc clock_gate {sink} {
  set pin [get_pins -of_objects [get_nets -of_objects [lindex [get_pins $sink] 0]] -filter "direction == output"]
  while {[string match sg13g2_buf_* [get_property [get_cells -of_objects $pin] ref_name]]} {
    set input [get_pins -of_objects [get_cells -of_objects $pin] -filter "direction == input"]
    set pin [get_pins -of_objects [get_nets -of_objects $input] -filter "direction == output"]
  }
  return $pin
}

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  # Ripple stages 0 to 2 and count bit 5, on their own buffers (g_stage)
  set master clk
  set source [get_ports clk]
  for {set stage 0} {$stage < 3} {incr stage} {
    set pin [get_pins "*g_stage*${stage}*buffer/X"]
    create_generated_clock -name ripple$stage -source $source -master_clock $master \
      -divide_by 2 $pin
    set master ripple$stage
    set source $pin
  }
  create_generated_clock -name ripple5 -source $source -master_clock ripple2 \
    -divide_by 8 [get_pins "*g_stage*5*buffer/X"]

  # Slot clocks behind the gate latches of count bit 2
  create_generated_clock -name phase -source $source -master_clock ripple2 \
    -combinational [clock_gate {*hrst_b$*/CLK}]
  create_generated_clock -name high -source $source -master_clock ripple2 \
    -combinational [clock_gate {*high*0*$*/CLK}]

  # clear acts on the bus register only at the falling edges of cycles 313 to
  # 319, a cycle or more after it changes (bank_ctrl, count bus)
  set_multicycle_path -setup -end 2 -from [get_cells {*clear$*}] -to [get_cells {*bus*$*}]
  set_multicycle_path -hold -end 1 -from [get_cells {*clear$*}] -to [get_cells {*bus*$*}]

  # hrst_b is low in cycles 264 to 271, phase clock edges 67 to 69 of 80
  set hrst_source [clock_gate {*hrst_b$*/CLK}]
  create_generated_clock -name blank -source $hrst_source -master_clock phase \
    -edges {67 69 147} [clock_gate {*blank_first$*/CLK}]

  # The blanking flops take rst, which changes only at cycle 96, far from the
  # hrst_b edges of cycles 264 and 272 that clock them, so the phase clock's
  # own edges at those cycles launch nothing into them.
  set_false_path -hold -from [get_clocks phase] -to [get_clocks blank]
  set code_clocks {}
  if {[llength $comparator_clock]} {
    # copy is high in cycles 256 to 263, phase clock edges 65 to 67 of 80
    create_generated_clock -name code -source $hrst_source -master_clock phase \
      -edges {65 67 145} [clock_gate {*code_latch/GATE}]
    set code_clocks code

    # The code is copied in cycles 256 to 263 and read with VALID, which
    # rises after edge 264, so the code outputs have until edge 265, nine
    # edges after the copy.
    set_multicycle_path -setup -end 9 -from [get_clocks code] -to [get_ports {code[*]}]
    set_multicycle_path -hold -end 8 -from [get_clocks code] -to [get_ports {code[*]}]

    # A capture latch that has not closed by the copy reads a bus that has
    # held Gray(255) since the falling edge before edge 255, and the
    # comparators answer only after the clearing edge of cycle 304, when the
    # latches are no longer armed. The code latches so never see the capture
    # latches move.
    set_false_path -from [get_clocks cmp] -to [get_clocks code]

    # arm opens the capture latches in slot 39 and closes them at cycle 264,
    # both while the bus holds still, so its gating of the comparator answer
    # is not a timing check.
    set_false_path -from [get_clocks phase] -to [get_clocks cmp]

    # A late answer may close a capture latch while the bus changes. The bus
    # is a Gray count from a register, so the latch then reads one of two
    # neighbouring counts, and the only check that matters is the setup
    # against the earliest answer to the next count.
    set_false_path -hold -to [get_clocks cmp]

    # A comparator is clocked through its column's gate latch and answers
    # only after that latch has closed, so its answer never races the latch.
    # It returns low only at the clearing edge of cycle 304, while ramp_en is
    # low and holds the gate open, so that edge reaches no gate.
    set_false_path -hold -from [get_clocks cmp] -to [get_cells {*column_gate$*}]
    set_false_path -fall_from [get_clocks cmp] -to [get_cells {*column_gate$*}]
  }

  set_clock_groups -name request -asynchronous -group fgrst_req \
    -group [concat {clk ripple0 ripple1 ripple2 ripple5 phase high blank} $code_clocks $comparator_clock]

  set_propagated_clock [all_clocks]
} else {
  set_clock_groups -name request -asynchronous -group fgrst_req -group [concat clk $comparator_clock]
}
