.subckt gm VDD VSS GP GN XP XN PBT PBG FBP FBN

* TAIL
XMT VP PBT VDD VDD sky130_fd_pr__pfet_01v8 w=400 l=0.35 nf=80 ad=56 as=57.5 pd=422.4 ps=433 $ 80 fingers of the bias reference, 1.6 mA at 0.3 V across
XCVP1 VP VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ one of four; VP common mode; differential signal sees VP as ground
XCVP2 VP VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCVP3 VP VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCVP4 VP VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* P SIDE
XMNP XP GP VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.24 as=3.44 pd=17.12 ps=25.72 $ gmn 5.8 mS at 0.8 mA
XMPP XP GPP VP VP sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=40 ad=13.44 as=14.16 pd=107.2 ps=112.6 $ gmp 5.5 mS; wide so VSG stays under 1.1 V at ss_cold
XCPP GP GPP sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.45 pF against 0.1 pF of pfet gate
XRBP GPP PBG VSS sky130_fd_pr__res_high_po_0p35 l=49 $ 50 kohm, 70 ns with the MIM
XRFP XP FBP VSS sky130_fd_pr__res_high_po_0p35 l=19.3 $ 20 kohm self-bias of the nfet gate; the core ties FBP to GP

* N SIDE
XMNN XN GN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.24 as=3.44 pd=17.12 ps=25.72
XMPN XN GPN VP VP sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=40 ad=13.44 as=14.16 pd=107.2 ps=112.6
XCPN GN GPN sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XRBN GPN PBG VSS sky130_fd_pr__res_high_po_0p35 l=49
XRFN XN FBN VSS sky130_fd_pr__res_high_po_0p35 l=19.3
.ends
