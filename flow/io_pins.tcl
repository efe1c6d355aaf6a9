# Pin edges: the slices' pins on the bottom edge, where the analog slices abut, the core's pins
# on the other three
set slice_ports {}
foreach pattern {ck250_tx ser_d* ck250_rx des_q* des_rst_n vref_code* dly_coarse* dly_fine* dly_swap
                 strobe_en trim* strobe_trim* cal cal_stb stb_level slew* oe} {
  foreach port [get_ports $pattern] {
    lappend slice_ports [get_name $port]
  }
}
set_io_pin_constraint -pin_names $slice_ports -region bottom:*
