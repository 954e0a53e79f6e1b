# divider drive
# The divider's Q is the root of the word clock tree and also drives the word_clk port buffer, so
# it gets the strongest flop of its kind to keep the word clock's insertion delay short.
replace_cell {serializer.word_clk$_DFF_PN0_} sky130_fd_sc_hd__dfrtp_4
