.subckt sink SP SN NBS VSS
XMSP SP NBS VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=10 ad=7 as=8.5 pd=52.8 ps=63.4 $ 25 times the reference diode, 0.5 mA; L 0.5 for output resistance
XMSN SN NBS VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=10 ad=7 as=8.5 pd=52.8 ps=63.4
.ends
