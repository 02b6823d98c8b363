.subckt cc XP XN SP SN
XCCP1 XP SP sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ one of four, 2 pF in all, 33 ohm at 2.44 GHz; bottom plate on the quieter quad side
XCCP2 XP SP sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCCP3 XP SP sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCCP4 XP SP sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCCN1 XN SN sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCCN2 XN SN sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCCN3 XN SN sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCCN4 XN SN sky130_fd_pr__cap_mim_m3_1 w=16 l=16
.ends
