.subckt dq_pad pad vddq vss

* ESD CLAMPS
* Use the kit's ESD diode kinds, which carry their own series resistance. The plain junction diodes
* converged so poorly behind the channel inductance that they multiplied the lane's run time.
xesd_up pad vddq sky130_fd_pr__diode_pd2nw_05v5_esd area=26 perim=44 $ 40 um2 after the model's 1.54 area factor
xesd_down vss pad sky130_fd_pr__diode_pw2nd_05v5_esd area=26 perim=44 $ 40 um2 after the model's 1.54 area factor

* PAD METAL
xmetal pad vss sky130_fd_pr__cap_mim_m3_1 w=8.1 l=8.1 $ rest of the 200 fF at VDDQ/2

.ends dq_pad
