# Keep the clock's root buffer through placement
set_dont_touch [get_cells clock_root]
