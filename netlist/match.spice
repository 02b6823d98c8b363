.subckt match RFP RFN GP GN VSS

* P SIDE
XCBP RFP AP sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF DC block, 13 ohm
LSP AP LRP 6.1n $ 94 ohm; off-chip inductor model, Q 12 at 2.44 GHz
RSP LRP GP 7.8 $ series loss of LSP
XCSP GP VSS sky130_fd_pr__cap_mim_m3_1 w=14.2 l=14.2 $ 0.40 pF; with the gate and termination loads, 50 to 200 ohm at Q 1.7

* N SIDE
XCBN RFN AN sky130_fd_pr__cap_mim_m3_1 w=50 l=50
LSN AN LRN 6.1n
RSN LRN GN 7.8
XCSN GN VSS sky130_fd_pr__cap_mim_m3_1 w=14.2 l=14.2

* TERMINATION
XRT1 GP CT VSS sky130_fd_pr__res_high_po_5p73 l=5.78 $ two 400 ohm in parallel, 200 ohm a side
XRT2 GP CT VSS sky130_fd_pr__res_high_po_5p73 l=5.78
XRT3 GN CT VSS sky130_fd_pr__res_high_po_5p73 l=5.78
XRT4 GN CT VSS sky130_fd_pr__res_high_po_5p73 l=5.78
XCT CT VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ centre tap, so common mode is terminated too
.ends
