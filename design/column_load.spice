.subckt column_load bus sense refn nbias avdd avss n=4

* n idle columns on one tap, as the bus, the sense line, refn and nbias see them:
* every device is n times as wide

* s5 and s6, off, with their column side at about refn
xs5n refn avss bus avss sky130_fd_pr__nfet_g5v0d10v5 w={3.5*n} l=0.5 as={3.5*n*0.29} ad={3.5*n*0.29} ps={2*(3.5*n+0.29)} pd={2*(3.5*n+0.29)} $ as tgate_bus
xs5p refn avdd bus avdd sky130_fd_pr__pfet_g5v0d10v5 w={7*n} l=0.5 as={7*n*0.29} ad={7*n*0.29} ps={2*(7*n+0.29)} pd={2*(7*n+0.29)}
xs6n refn avss sense avss sky130_fd_pr__nfet_g5v0d10v5 w={0.5*n} l=0.5 as={0.5*n*0.29} ad={0.5*n*0.29} ps={2*(0.5*n+0.29)} pd={2*(0.5*n+0.29)} $ as tgate_sense
xs6p refn avdd sense avdd sky130_fd_pr__pfet_g5v0d10v5 w={1*n} l=0.5 as={1*n*0.29} ad={1*n*0.29} ps={2*(1*n+0.29)} pd={2*(1*n+0.29)}

* inp reset switch, off
xresetn refn avss refn avss sky130_fd_pr__nfet_g5v0d10v5 w={2*n} l=0.5 as={2*n*0.29} ad={2*n*0.29} ps={2*(2*n+0.29)} pd={2*(2*n+0.29)} $ as tgate_read
xresetp refn avdd refn avdd sky130_fd_pr__pfet_g5v0d10v5 w={4*n} l=0.5 as={4*n*0.29} ad={4*n*0.29} ps={2*(4*n+0.29)} pd={2*(4*n+0.29)}

* tail mirror gate switch, off, and its pull-down
xtailn nbias avss gate avss sky130_fd_pr__nfet_g5v0d10v5 w={1*n} l=0.5 as={1*n*0.29} ad={1*n*0.29} ps={2*(1*n+0.29)} pd={2*(1*n+0.29)} $ as ota5t
xtailp nbias avdd gate avdd sky130_fd_pr__pfet_g5v0d10v5 w={1*n} l=0.5 as={1*n*0.29} ad={1*n*0.29} ps={2*(1*n+0.29)} pd={2*(1*n+0.29)}
xtailoff gate avdd avss avss sky130_fd_pr__nfet_g5v0d10v5 w={1*n} l=0.5 as={1*n*0.29} ad={1*n*0.29} ps={2*(1*n+0.29)} pd={2*(1*n+0.29)}
.ends column_load
