# The enable, load and MATCH gate buffers and the sl_en flop are sized for
# their core loads and the search energy, so neither buffer removal nor
# timing repair may change them. This runs once the power grid is
# connected, since global_connect skips the cells marked so.
set sized [get_cells {*_buffer.strength*.stage *_flop.strength*.stage}]
if {[llength [get_cells *_buffer.strength*.stage]] == 0 || [llength [get_cells *_flop.strength*.stage]] == 0} {
  error "no sized buffer or flop in the netlist"
}
set_dont_touch $sized
