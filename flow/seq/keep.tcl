# Placement's buffer removal takes the filter's delay cells for buffers. Set
# after the power grid, since global_connect skips cells marked do not touch.
set_dont_touch [get_cells {enable_filter.first enable_filter.second}]

# en clears every register, past the fanout limit, and the resizer's fanout
# repair may move the filter's input behind a new buffer, which fails on a cell
# marked do not touch (RSZ-3006). The registers' clear gets its own buffer.
set clear_pins {}
foreach pin [get_pins -of_objects [get_nets en]] {
  if {[get_full_name $pin] ne "enable_filter.first/A"} {
    lappend clear_pins $pin
  }
}
set_dont_touch [insert_buffer -buffer_cell sg13g2_buf_2 -net en -load_pins $clear_pins -buffer_name clear_buffer]
