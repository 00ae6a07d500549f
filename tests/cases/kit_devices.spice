* a transistor, a resistor unit, a MIM unit and a coupling capacitance, as Magic writes them
.subckt kit_devices SP GP RFP VSS
X0 SP GP VSS VSS sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.6 as=0.7 ps=5.6 w=2.5 l=0.15
X1 SP VSS VSS sky130_fd_pr__res_high_po_1p41 l=1.23
X2 GP RFP sky130_fd_pr__cap_mim_m3_2 l=15.67 w=15.67
C0 GP SP 1.2f
.ends
