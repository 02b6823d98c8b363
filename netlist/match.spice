.subckt match RFP RFN GP GN VSS

* P SIDE
XCBP RFP AP sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF DC block, 13 ohm
LSP AP LRP 4.1n $ 63 ohm; off-chip inductor model, Q 12 at 2.44 GHz
RSP LRP GP 5.3 $ series loss of LSP
XCSP GP VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF; with the gate load, 0.65 pF for 50 to 100 ohm

* N SIDE
XCBN RFN AN sky130_fd_pr__cap_mim_m3_1 w=50 l=50
LSN AN LRN 4.1n
RSN LRN GN 5.3
XCSN GN VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* TERMINATION
XRT1 GP CT VSS sky130_fd_pr__res_high_po_5p73 l=2.2 $ two 200 ohm in parallel, 100 ohm a side
XRT2 GP CT VSS sky130_fd_pr__res_high_po_5p73 l=2.2
XRT3 GN CT VSS sky130_fd_pr__res_high_po_5p73 l=2.2
XRT4 GN CT VSS sky130_fd_pr__res_high_po_5p73 l=2.2
XCT CT VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ centre tap, so common mode is terminated too
.ends
