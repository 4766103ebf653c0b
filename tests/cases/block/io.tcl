# IO_CONSTRAINTS: the CML ports and vbias on the left edge, so the chain's outputs (from u_buf3,
# the right-hand cell of the upper pair) run back past u_buf2 to reach them. With the cell's OBS
# the router takes them around or over the cells on Metal4/Metal5; a LEF without OBS lets them
# cross the cells on Metal2/Metal3, which the crossing check (signoff/block/crossing.py) catches.
set_io_pin_constraint -pin_names {inp inn outp outn vbias} -region left:*
