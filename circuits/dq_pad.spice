.subckt dq_pad pad vddq vss

* ESD CLAMPS
xesd_up pad vddq sky130_fd_pr__diode_pd2nw_05v5 area=40 perim=44 $ two 20 um strips
xesd_down vss pad sky130_fd_pr__diode_pw2nd_05v5 area=40 perim=44 $ two 20 um strips

* PAD METAL
xmetal pad vss sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1 $ rest of the 200 fF at half VDDQ

.ends dq_pad
