# Least arrival of sl_en at its port from kit cells at the slow library corner: sta -no_splash -exit synth/least_launch.tcl
set stdcell $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set library sg13g2_stdcell_slow_1p08V_125C
set folder build/sta/least_launch
set load 0.0789
file mkdir $folder

# CANDIDATES
# Every kit flop, from Q and from Q_N, into the port on its own, through one buffer or one
# inverter of each size, from Q_N through one inverter where the flop has
# it, and through two inverters. No wire is counted.
set flops {dfrbp_1 dfrbp_2 dfrbpq_1 dfrbpq_2 sdfbbp_1 sdfrbp_1 sdfrbp_2 sdfrbpq_1 sdfrbpq_2}
set sizes {1 2 4 8 16}
set candidates {}
foreach flop $flops {
  lappend candidates [list $flop Q {}]
  if {![string match *bpq* $flop]} {
    lappend candidates [list $flop Q_N {}]
  }
  foreach size $sizes {
    lappend candidates [list $flop Q buf_$size] [list $flop Q inv_$size]
    if {![string match *bpq* $flop]} {
      lappend candidates [list $flop Q_N inv_$size]
    }
  }
  foreach first $sizes {
    foreach second $sizes {
      lappend candidates [list $flop Q [list inv_$first inv_$second]]
    }
  }
}

# NETLIST
set lines {}
set outputs {}
set index 0
foreach candidate $candidates {
  lassign $candidate flop output chain
  set pins ".CLK(clk), .D(d), .RESET_B(rst_n)"
  if {[string match sdf* $flop]} { append pins ", .SCD(d), .SCE(d)" }
  if {[string match sdfbbp* $flop]} { append pins ", .SET_B(rst_n)" }
  set net n${index}_0
  lappend lines "  wire $net;" "  sg13g2_$flop f$index ($pins, .$output\($net));"
  set count 0
  foreach stage $chain {
    set next n${index}_[incr count]
    set pin [expr {[string match buf* $stage] ? "X" : "Y"}]
    lappend lines "  wire $next;" "  sg13g2_$stage s${index}_$count (.A($net), .$pin\($next));"
    set net $next
  }
  lappend lines "  assign y$index = $net;"
  lappend outputs y$index
  set names(y$index) [join [concat $flop.$output $chain] " -> "]
  incr index
}
set handle [open $folder/least_launch.v w]
puts $handle "module least_launch (input clk, input rst_n, input d, output [join $outputs {, output }]);"
puts $handle [join $lines "\n"]
puts $handle "endmodule"
close $handle

# TIMING
# The clock edge is ideal, as in the flow, which builds no clock tree.
read_liberty $stdcell/lib/$library.lib
read_verilog $folder/least_launch.v
link_design least_launch
create_clock -name clk -period 2.0 [get_ports clk]
set_output_delay 1.0 -clock clk [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Both edges of sl_en count, as in the flow, and the earlier edge is given
# beside the later one.
proc arrival {port} {
  set times {}
  foreach edge {rise fall} {
    set path [lindex [find_timing_paths -${edge}_to [get_ports $port] -path_delay max] 0]
    if {$path eq ""} {
      error "no $edge path to $port"
    }
    lappend times [get_property [lindex [get_property $path points] end] arrival]
  }
  return [list [tcl::mathfunc::max {*}$times] [tcl::mathfunc::min {*}$times]]
}

# FLOOR
# Each flop's clock to Q into 1 fF, which no stage after it can undercut.
set_load 0.001 [all_outputs]
set floor {}
foreach port $outputs {
  if {![string match "*->*" $names($port)]} {
    lappend floor [concat [arrival $port] [list $names($port)]]
  }
}
foreach row [lsort -real -index 0 $floor] {
  puts [format "floor %.4f %.4f %s" {*}$row]
}

# INTO THE CORE
set_load $load [all_outputs]
set timed {}
foreach port $outputs {
  lappend timed [concat [arrival $port] [list $names($port)]]
}
foreach row [lsort -real -index 0 $timed] {
  puts [format "load %.4f %.4f %s" {*}$row]
}
puts "candidates = [llength $timed]"
foreach {name rows} [list floor $floor load $timed] {
  puts [format "least_%s_ns = %.4f" $name [lindex [lsort -real -index 0 $rows] 0 0]]
  puts [format "least_%s_edge_ns = %.4f" $name [lindex [lsort -real -index 1 $rows] 0 1]]
}
