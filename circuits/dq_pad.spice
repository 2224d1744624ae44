.subckt dq_pad pad vddq vss

* ESD CLAMPS
* The kit's ESD diode kinds carry their own series resistance. The plain junction diodes converged so
* poorly behind the channel inductance that they cost the lane five times its run time.
xesd_up pad vddq sky130_fd_pr__diode_pd2nw_05v5_esd area=26 perim=44 $ 40 um2 after the model's 1.54 factor
xesd_down vss pad sky130_fd_pr__diode_pw2nd_05v5_esd area=26 perim=44 $ 40 um2 after the model's 1.54 factor

* PAD METAL
xmetal pad vss sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1 $ rest of the 200 fF at half VDDQ

.ends dq_pad
