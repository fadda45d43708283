# keep the start gate and its nets as written
set_dont_touch [get_cells start_gate]
set_dont_touch [get_nets {start_req start}]
