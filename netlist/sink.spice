.subckt sink SP SN NBS VSS
XMSP SP NBS VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=25 ad=7.3 as=7.3 pd=59.3 ps=59.3 $ 25 fingers of the reference diode, 0.5 mA; L 0.5 for output resistance
XMSN SN NBS VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=25 ad=7.3 as=7.3 pd=59.3 ps=59.3
.ends
