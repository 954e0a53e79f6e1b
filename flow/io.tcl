# clock pins
# word_clk leaves beside clk250, so the divider's wire to the port buffer stays short.
set_io_pin_constraint -pin_names {clk250 word_clk} -region right:140-190
