.subckt load VDD IFP IFN VSS
XRPA VDD IFPM VSS sky130_fd_pr__res_high_po_5p73 l=7.6 $ two 500 ohm segments a side, interleaved ABBA
XRPB IFPM IFP VSS sky130_fd_pr__res_high_po_5p73 l=7.6
XRNA VDD IFNM VSS sky130_fd_pr__res_high_po_5p73 l=7.6
XRNB IFNM IFN VSS sky130_fd_pr__res_high_po_5p73 l=7.6
.ends
