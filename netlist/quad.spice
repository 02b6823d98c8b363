.subckt quad SP SN LGP LGN IFP IFN VSS
XM1 IFP LGP SP VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=10 ad=5.6 as=6.8 pd=42.8 ps=51.4 $ 0.25 mA each at the LO zero crossing, 4 um fingers like the VLOCM replica
XM2 IFN LGN SP VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=10 ad=5.6 as=6.8 pd=42.8 ps=51.4
XM3 IFN LGP SN VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=10 ad=5.6 as=6.8 pd=42.8 ps=51.4
XM4 IFP LGN SN VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=10 ad=5.6 as=6.8 pd=42.8 ps=51.4
.ends
