set_dont_touch [get_cells clk_iso]
