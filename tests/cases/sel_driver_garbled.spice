* A select driver whose nfet width is garbled
.subckt sel_driver d q vdd vss
* Output inverter of a sky130_fd_sc_hd__dfxtp_4 flop, so q is the complement of the flop's inner node d
xn q d vss vss sky130_fd_pr__nfet_01v8 w=0.6.5 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=4 $ as the dfxtp_4 output stage
xp q d vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 $ holds a unit's gate through its node's edges
.ends sel_driver
