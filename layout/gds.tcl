# one gds a session: a second gds write in one session drops the poly resistor marker (86/20)
path search [concat [path search] $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag]
load $env(CELL)
gds write $env(CELL).gds
quit -noprompt
