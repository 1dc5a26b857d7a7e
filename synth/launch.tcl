# Static timing of the routed sequencer at the slow library corner: sta -no_splash -exit synth/launch.tcl
set stdcell $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set library sg13g2_stdcell_slow_1p08V_125C
set routed build/flow/results/ihp-sg13g2/tobra_tag_ctrl/base
read_liberty $stdcell/lib/$library.lib
read_verilog $routed/6_final.v
link_design tobra_tag_ctrl

set period 2.0
create_clock -name clk -period $period [get_ports clk]
set_propagated_clock [all_clocks]

# INTERFACE
# Requests come half a nanosecond after an edge, addr and data half a
# nanosecond before the edge that takes them.
set_input_delay 0.5 -clock clk [get_ports {req write range_fast}]
set_input_delay -0.5 -clock clk [get_ports {addr* data*}]
set_output_delay 0 -clock clk [all_outputs]

# LOADS
# Core ports carry what the port probe measured on the core, and the macro
# outputs the input of the bench's kit buffer.
source build/sta/loads.tcl
set buffer_pin [get_lib_pins $library/sg13g2_buf_1/A]
set_load [get_property $buffer_pin capacitance] [get_ports {match* valid ready}]

# The wires are read after the loads, since OpenSTA times a load that is set
# after them wrongly until they are read again.
read_spef $routed/6_final.spef

# An output driven by a kit buffer is given at the buffer's input, because
# the bench drives the core through that same buffer. Any other output is
# given at the pin, and the bench drives it through a sg13g2_buf_1.
proc launch {name ports} {
  global period
  set worst 0.0
  set stage sg13g2_buf_1
  foreach port [get_ports $ports] {
    foreach path [find_timing_paths -to $port -path_delay max] {
      set points [get_property $path points]
      set time [get_property [lindex $points end] arrival]
      set pin [get_property [lindex $points end-1] pin]
      set cell [get_property [get_cells -of_objects $pin] ref_name]
      if {[string match sg13g2_buf_* $cell]} {
        set time [get_property [lindex $points end-2] arrival]
      } else {
        set cell sg13g2_buf_1
      }
      if {$time > $worst} {
        set worst $time
        set stage $cell
      }
    }
  }
  puts [format "launch_%s = %.4f" $name $worst]
  puts [format "stage_%s = %s" $name $stage]
}

# LAUNCH
# The searchline enable, VALID and MATCH run as transistors in the
# critical-path bench and are not timed here.
foreach {name ports} {row {row_low* row_high*} wl_en wl_en data {d[*]} pre_n pre_n we we ast ast ready ready} {
  launch $name $ports
}
