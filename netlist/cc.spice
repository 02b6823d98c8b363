.subckt cc XP XN SP SN
XCCP XP SP sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF, 33 ohm at 2.44 GHz; bottom plate on the quieter quad side
XCCN XN SN sky130_fd_pr__cap_mim_m3_1 w=32 l=32
.ends
