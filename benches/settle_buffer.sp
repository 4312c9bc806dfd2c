settle of the farthest columns on the full bus, dual loop, the slice from its schematic around the extracted buffer

.param dual=1

.control
set buffer_out1 = xcol1.xbuffer.out
set buffer_out2 = xcol2.xbuffer.out
.endc

.include settle_lines.inc
.end
