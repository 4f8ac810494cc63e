# ==========================================================================
# celsius_logic.sdc: clocks, crossings and boundary of the conversion logic
# ==========================================================================
# Times in ns. The logic's own clocks (gated and ripple) are created once
# the clock tree is built (::clock_tree_built), as the tree builder stops on
# a generated clock at a divider's output.

set celsius_derate 0.05

# Primary clocks. The loops' clocks run at about 20 and 75 kHz at tt and up
# to ~40 and ~150 kHz at the fast corner; they are constrained at 50 and
# 200 kHz, a margin of a quarter and a third. Duty 50 %: the ICG latches use
# both edges, and a ring's duty moves by about 1 %, nothing at these periods.
create_clock -name clk -period 30517.578125 [get_ports clk]
create_clock -name ck1 -period 20000.000 [get_ports ck1]
create_clock -name ck2 -period  5000.000 [get_ports ck2]

# Driver of a clock net, through the tree's buffers.
proc celsius_clock_driver {pin} {
  set net [get_nets -of_objects $pin]
  while {1} {
    set drv [get_pins -quiet -of_objects $net -filter "direction == output"]
    if {[llength $drv] != 1} {
      return {}
    }
    set cell [get_cells -of_objects $drv]
    if {![get_property [get_lib_cells -of_objects $cell] is_buffer]} {
      return $drv
    }
    set net [get_nets -of_objects [get_pins -of_objects $cell -filter "direction == input"]]
  }
}

# Net at the root of a pin's clock, through the tree's buffers.
proc celsius_clock_net {pin} {
  set net [get_nets -of_objects $pin]
  while {1} {
    set drv [get_pins -quiet -of_objects $net -filter "direction == output"]
    if {[llength $drv] != 1} {
      return $net
    }
    set net [get_nets -of_objects [get_pins -of_objects [get_cells -of_objects $drv] -filter "direction == input"]]
  }
}

# The clock pin of a register and whether it fires on the fall.
proc celsius_clock_pin {cell} {
  foreach pin [get_pins -of_objects $cell -filter "direction == input"] {
    set name [get_property $pin lib_pin_name]
    if {$name eq "CLK"} {
      return [list $pin 0]
    }
    if {$name eq "CLK_N"} {
      return [list $pin 1]
    }
  }
  error "celsius_logic.sdc: no clock pin on [get_full_name $cell]"
}

proc celsius_made_clocks {} {
  set ::celsius_clock_at {}
  set ::celsius_domain  {clk clk ck1 ck1 ck2 ck2}
  set ::celsius_period  {}
  foreach clock {clk ck1 ck2} {
    dict set ::celsius_period $clock [get_property [get_clocks $clock] period]
  }

  # Gated clocks: each ICG latch's output and its clock meet in an AND,
  # whose output is a clock made from the clock port on its other input.
  # It is the master of what it clocks, so that no latency is traced
  # through the latch.
  foreach latch [all_registers -level_sensitive] {
    set q [get_pins -of_objects $latch -filter "direction == output"]
    set gates [get_cells -quiet -of_objects [get_pins -quiet -of_objects [get_nets -of_objects $q] -filter "direction == input"]]
    if {[llength $gates] != 1} {
      error "celsius_logic.sdc: ICG latch [get_full_name $latch] drives [llength $gates] cells"
    }
    set src {}
    foreach pin [get_pins -of_objects $gates -filter "direction == input"] {
      if {[celsius_clock_driver $pin] eq {}} {
        lappend src $pin
      }
    }
    if {[llength $src] != 1} {
      error "celsius_logic.sdc: gate after [get_full_name $latch] has [llength $src] clock inputs"
    }
    set master [get_full_name [get_ports -of_objects [celsius_clock_net $src]]]
    set net [regsub {\.en_l.*} [get_full_name $latch] {}]
    set name "gclk_[regsub -all {[^A-Za-z0-9]+} $net _]"
    set drv [get_pins -of_objects $gates -filter "direction == output"]
    create_generated_clock -name $name -combinational -master_clock $master \
      -source $src $drv
    dict set ::celsius_clock_at [get_full_name $drv] $name
    dict set ::celsius_domain $name $master
    dict set ::celsius_period $name [dict get $::celsius_period $master]
  }

  # Ripple stages: a register clocked by another register's output is
  # clocked by that output, half its source's rate (edges 1 3 5 of a source
  # on the rise, 2 4 6 of one on the fall), with its source latency traced
  # through the chain. OpenSTA keeps times in single precision: at their
  # true rates a 16-stage chain's edges lie near 1.6e8 ns, where times are
  # kept to 8 ns, too coarse for hold. So a stage on the fall is shifted to
  # its first stage's waveform (rise 0, fall T, period 2T, T the gated
  # clock's period): its active edges still fall on that clock's rises, as
  # in silicon, so checks against it stay exact, and a stage's own checks
  # get less time than the stage has.
  set flops {}
  foreach reg [all_registers -edge_triggered] {
    dict set flops [get_full_name $reg] 1
  }
  set outs {}
  foreach reg [all_registers -edge_triggered] {
    set drv [celsius_clock_driver [lindex [celsius_clock_pin $reg] 0]]
    if {$drv ne {} && [dict exists $flops [get_full_name [get_cells -of_objects $drv]]]} {
      dict set outs [get_full_name $drv] $drv
    }
  }
  set left [dict values $outs]
  while {[llength $left] > 0} {
    set waiting {}
    foreach q $left {
      lassign [celsius_clock_pin [get_cells -of_objects $q]] src fall
      set key [get_full_name [celsius_clock_driver $src]]
      if {![dict exists $::celsius_clock_at $key]} {
        lappend waiting $q
        continue
      }
      set master [dict get $::celsius_clock_at $key]
      set name "div_[regsub -all {[^A-Za-z0-9]+} [get_full_name [get_nets -of_objects $q]] _]"
      if {$fall} {
        set half [expr {0.5 * [dict get $::celsius_period $master]}]
        set edges {2 4 6}
        set shift [list [expr {-$half}] [expr {-2 * $half}] [expr {-3 * $half}]]
      } else {
        set edges {1 3 5}
        set shift {0 0 0}
      }
      dict set ::celsius_period $name [expr {($fall ? 1 : 2) * [dict get $::celsius_period $master]}]
      create_generated_clock -name $name -master_clock $master \
        -source $src -edges $edges -edge_shift $shift $q
      dict set ::celsius_clock_at [get_full_name $q] $name
      dict set ::celsius_domain $name [dict get $::celsius_domain $master]
    }
    if {[llength $waiting] == [llength $left]} {
      error "celsius_logic.sdc: [llength $waiting] ripple stages without a clocked source"
    }
    set left $waiting
  }
}

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  celsius_made_clocks
  set_propagated_clock [all_clocks]
} else {
  set ::celsius_domain {clk clk ck1 ck1 ck2 ck2}
}

# Boundary: the SoC drives the inputs from clk edges and reads the outputs on
# them, with 1 us each way of clk's 30.5 us; rst_n asserts at any time and is
# released on a clk edge. The test clocks leave as ck1 and ck2 gated by test.
set celsius_io 1000
set_input_delay  -max $celsius_io -clock clk [get_ports {en start win[*] test rst_n}]
set_input_delay  -min 0           -clock clk [get_ports {en start win[*] test rst_n}]
set_output_delay -max $celsius_io -clock clk [get_ports {code[*] done err busy}]
set_output_delay -min 0           -clock clk [get_ports {code[*] done err busy}]
set_output_delay 0 -clock ck1 [get_ports tclk1]
set_output_delay 0 -clock ck2 [get_ports tclk2]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# ICG latches: the enable settles before the latch opens (no time borrowed),
# so nothing passes D to Q while it is open, and that arc is cut: through it
# OpenSTA's search for a divided clock's source latency never ends.
set_max_time_borrow 0 [all_registers -level_sensitive]
set_disable_timing -from D -to Q [all_registers -level_sensitive]

# Crossings between the three asynchronous domains: each synchroniser's or
# handshake's path, input delay included, is bounded to 2 us, two fifths of
# ck2's period, so a value that crosses settles long before the next stage
# reads it; no hold relation exists between unrelated edges.
foreach a {clk ck1 ck2} {
  foreach b {clk ck1 ck2} {
    if {$a eq $b} {
      continue
    }
    set from {}
    set to {}
    dict for {name domain} $::celsius_domain {
      if {$domain eq $a} { lappend from $name }
      if {$domain eq $b} { lappend to $name }
    }
    set_max_delay -ignore_clock_latency 2000 -from [get_clocks $from] -to [get_clocks $to]
    set_false_path -hold -from [get_clocks $from] -to [get_clocks $to]
  }
}

# r1_s releases ck1's gate and counters on a ck1 edge at which their gated
# clock is stopped (its enable needs r1_s): that edge has no removal check.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set ck1_gated {}
  dict for {name domain} $::celsius_domain {
    if {$domain eq "ck1" && $name ne "ck1"} { lappend ck1_gated $name }
  }
  set_false_path -hold -through [get_nets r1_s] -to [get_clocks $ck1_gated]
}

# On-chip variation.
set_timing_derate -early [expr {1.0 - $celsius_derate}]
set_timing_derate -late  [expr {1.0 + $celsius_derate}]
