settle of the farthest columns on the full bus, dual loop: reads in slot b and the bus hand-over, each edge both ways

.param dual=1

* the extracted slice is flat, so the buffer's output is one of its nets
.control
set buffer_out1 = xcol1.xbuffer_out
set buffer_out2 = xcol2.xbuffer_out
.endc

.include settle_lines.inc
.end
