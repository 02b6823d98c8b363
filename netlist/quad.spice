.subckt quad SP SN LGP LGN IFP IFN VSS
XM1 IFP LGP SP VSS sky130_fd_pr__nfet_01v8 w=40 l=0.3 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 $ 0.25 mA each at the LO zero crossing, 4 um fingers like the VLOCM replica; L 0.3 gives 0.58 of the Vt spread at 0.15
XM2 IFN LGN SP VSS sky130_fd_pr__nfet_01v8 w=40 l=0.3 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
XM3 IFN LGP SN VSS sky130_fd_pr__nfet_01v8 w=40 l=0.3 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
XM4 IFP LGN SN VSS sky130_fd_pr__nfet_01v8 w=40 l=0.3 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
.ends
