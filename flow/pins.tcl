set_io_pin_constraint -region right:* -pin_names {bias_en gate_en drive_en seg_en ready}
set_io_pin_constraint -region left:* -pin_names {clk en level}
set_io_pin_constraint -region bottom:* -pin_names {rst_n}
