.subckt line_load tok_clk rst_n busen_o busen_e inprst_o inprst_e rdrst_o rdrst_e rdsig_o rdsig_e bank bankb
+ phi_ro phib_ro phi_so phib_so phi_re phib_re phi_se phib_se avdd avss dvss n=124

* the gate loads of n idle columns on the phase and logic lines, each line's loads merged
* into one nmos of the same gate area

* bootstrap phase inputs
xphi_ro avss phi_ro avss avss sky130_fd_pr__nfet_g5v0d10v5 w={4*n} l=0.5 nf={n} as={4*n*0.29} ad={4*n*0.29} ps={2*(4*n+0.29)} pd={2*(4*n+0.29)} $ 4 um a column, against the switch's 5 um (2/0.5, 2/0.5 and a 1/0.5 pmos)
xphib_ro avss phib_ro avss avss sky130_fd_pr__nfet_g5v0d10v5 w={9*n} l=0.5 nf={n} as={9*n*0.29} ad={9*n*0.29} ps={2*(9*n+0.29)} pd={2*(9*n+0.29)} $ 9 um a column, against the switch's 7.4 um at 0.5 um (a 4/0.5 pmos and two 0.42/2)
xphi_so avss phi_so avss avss sky130_fd_pr__nfet_g5v0d10v5 w={4*n} l=0.5 nf={n} as={4*n*0.29} ad={4*n*0.29} ps={2*(4*n+0.29)} pd={2*(4*n+0.29)}
xphib_so avss phib_so avss avss sky130_fd_pr__nfet_g5v0d10v5 w={9*n} l=0.5 nf={n} as={9*n*0.29} ad={9*n*0.29} ps={2*(9*n+0.29)} pd={2*(9*n+0.29)}
xphi_re avss phi_re avss avss sky130_fd_pr__nfet_g5v0d10v5 w={4*n} l=0.5 nf={n} as={4*n*0.29} ad={4*n*0.29} ps={2*(4*n+0.29)} pd={2*(4*n+0.29)}
xphib_re avss phib_re avss avss sky130_fd_pr__nfet_g5v0d10v5 w={9*n} l=0.5 nf={n} as={9*n*0.29} ad={9*n*0.29} ps={2*(9*n+0.29)} pd={2*(9*n+0.29)}
xphi_se avss phi_se avss avss sky130_fd_pr__nfet_g5v0d10v5 w={4*n} l=0.5 nf={n} as={4*n*0.29} ad={4*n*0.29} ps={2*(4*n+0.29)} pd={2*(4*n+0.29)}
xphib_se avss phib_se avss avss sky130_fd_pr__nfet_g5v0d10v5 w={9*n} l=0.5 nf={n} as={9*n*0.29} ad={9*n*0.29} ps={2*(9*n+0.29)} pd={2*(9*n+0.29)}

* decode line receivers, half the columns on each parity
xbusen_o avss busen_o avss avss sky130_fd_pr__nfet_g5v0d10v5 w={0.71*n} l=0.5 nf={n} as={0.71*n*0.29} ad={0.71*n*0.29} ps={2*(0.71*n+0.29)} pd={2*(0.71*n+0.29)} $ half of a 0.42/0.5 and 1/0.5 inverter
xbusen_e avss busen_e avss avss sky130_fd_pr__nfet_g5v0d10v5 w={0.71*n} l=0.5 nf={n} as={0.71*n*0.29} ad={0.71*n*0.29} ps={2*(0.71*n+0.29)} pd={2*(0.71*n+0.29)}
xinprst_o avss inprst_o avss avss sky130_fd_pr__nfet_g5v0d10v5 w={0.71*n} l=0.5 nf={n} as={0.71*n*0.29} ad={0.71*n*0.29} ps={2*(0.71*n+0.29)} pd={2*(0.71*n+0.29)}
xinprst_e avss inprst_e avss avss sky130_fd_pr__nfet_g5v0d10v5 w={0.71*n} l=0.5 nf={n} as={0.71*n*0.29} ad={0.71*n*0.29} ps={2*(0.71*n+0.29)} pd={2*(0.71*n+0.29)}
xrdrst_o avss rdrst_o avss avss sky130_fd_pr__nfet_g5v0d10v5 w={0.71*n} l=0.5 nf={n} as={0.71*n*0.29} ad={0.71*n*0.29} ps={2*(0.71*n+0.29)} pd={2*(0.71*n+0.29)}
xrdrst_e avss rdrst_e avss avss sky130_fd_pr__nfet_g5v0d10v5 w={0.71*n} l=0.5 nf={n} as={0.71*n*0.29} ad={0.71*n*0.29} ps={2*(0.71*n+0.29)} pd={2*(0.71*n+0.29)}
xrdsig_o avss rdsig_o avss avss sky130_fd_pr__nfet_g5v0d10v5 w={0.71*n} l=0.5 nf={n} as={0.71*n*0.29} ad={0.71*n*0.29} ps={2*(0.71*n+0.29)} pd={2*(0.71*n+0.29)}
xrdsig_e avss rdsig_e avss avss sky130_fd_pr__nfet_g5v0d10v5 w={0.71*n} l=0.5 nf={n} as={0.71*n*0.29} ad={0.71*n*0.29} ps={2*(0.71*n+0.29)} pd={2*(0.71*n+0.29)}
xbank avss bank avss avss sky130_fd_pr__nfet_g5v0d10v5 w={1.42*n} l=0.5 nf={n} as={1.42*n*0.29} ad={1.42*n*0.29} ps={2*(1.42*n+0.29)} pd={2*(1.42*n+0.29)}
xbankb avss bankb avss avss sky130_fd_pr__nfet_g5v0d10v5 w={1.42*n} l=0.5 nf={n} as={1.42*n*0.29} ad={1.42*n*0.29} ps={2*(1.42*n+0.29)} pd={2*(1.42*n+0.29)}

* token flip-flop clock and reset pins
* the clock load is twice the flip-flop's 1.06 um of clock gate, the reset load its 1.68 um
xclk dvss tok_clk dvss dvss sky130_fd_pr__nfet_01v8 w={2.1*n} l=0.15 nf={n} as={2.1*n*0.29} ad={2.1*n*0.29} ps={2*(2.1*n+0.29)} pd={2*(2.1*n+0.29)}
xrst dvss rst_n dvss dvss sky130_fd_pr__nfet_01v8 w={1.7*n} l=0.15 nf={n} as={1.7*n*0.29} ad={1.7*n*0.29} ps={2*(1.7*n+0.29)} pd={2*(1.7*n+0.29)}

* each line's 6.4 mm of wire, as one 1 pF capacitor
cwire_tok_clk tok_clk dvss {1p*sw_fox_cap}
cwire_rst_n rst_n dvss {1p*sw_fox_cap}
cwire_busen_o busen_o avss {1p*sw_fox_cap}
cwire_busen_e busen_e avss {1p*sw_fox_cap}
cwire_inprst_o inprst_o avss {1p*sw_fox_cap}
cwire_inprst_e inprst_e avss {1p*sw_fox_cap}
cwire_rdrst_o rdrst_o avss {1p*sw_fox_cap}
cwire_rdrst_e rdrst_e avss {1p*sw_fox_cap}
cwire_rdsig_o rdsig_o avss {1p*sw_fox_cap}
cwire_rdsig_e rdsig_e avss {1p*sw_fox_cap}
cwire_bank bank avss {1p*sw_fox_cap}
cwire_bankb bankb avss {1p*sw_fox_cap}
cwire_phi_ro phi_ro avss {1p*sw_fox_cap}
cwire_phib_ro phib_ro avss {1p*sw_fox_cap}
cwire_phi_so phi_so avss {1p*sw_fox_cap}
cwire_phib_so phib_so avss {1p*sw_fox_cap}
cwire_phi_re phi_re avss {1p*sw_fox_cap}
cwire_phib_re phib_re avss {1p*sw_fox_cap}
cwire_phi_se phi_se avss {1p*sw_fox_cap}
cwire_phib_se phib_se avss {1p*sw_fox_cap}
.ends line_load
