.subckt serializer d7 d6 d5 d4 d3 d2 d1 d0 ck800 ck800b ck400 ck400b ck200 ck200b q vdd vss

* CLOCK BUFFERS
* ck400 must rise ahead of every edge of ck200, and ck800 ahead of every edge of ck400, so
* that the inputs of each stage change only after its latch has closed.
xb800_1n ck800_i ck800 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb800_1p ck800_i ck800 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xb800_2n ck800_l ck800_i vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ one mux and its wire
xb800_2p ck800_l ck800_i vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xb800b_1n ck800b_i ck800b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb800b_1p ck800b_i ck800b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xb800b_2n ck800b_l ck800b_i vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xb800b_2p ck800b_l ck800b_i vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

xb400_1n ck400_i ck400 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb400_1p ck400_i ck400 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xb400_2n ck400_l ck400_i vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two muxes and their wire
xb400_2p ck400_l ck400_i vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xb400b_1n ck400b_i ck400b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb400b_1p ck400b_i ck400b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xb400b_2n ck400b_l ck400b_i vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xb400b_2p ck400b_l ck400b_i vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

xb200_1n ck200_i ck200 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb200_1p ck200_i ck200 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xb200_2n ck200_l ck200_i vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ four muxes and their wire
xb200_2p ck200_l ck200_i vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
xb200b_1n ck200b_i ck200b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb200b_1p ck200b_i ck200b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xb200b_2n ck200b_l ck200b_i vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xb200b_2p ck200b_l ck200b_i vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98

* CLOCK WIRES
cw_ck800_l ck800_l vss 5f $ 30 um
cw_ck800b_l ck800b_l vss 5f $ 30 um
cw_ck400_l ck400_l vss 7.5f $ 50 um
cw_ck400b_l ck400b_l vss 7.5f $ 50 um
cw_ck200_l ck200_l vss 12f $ 80 um
cw_ck200b_l ck200b_l vss 12f $ 80 um

* CK200 STAGE
* The word is split by bit reversal, so the output shows d0 first and d7 last.
xmux04 d0 d4 ck200_l ck200b_l pair04 vdd vss ser_mux2
xmux26 d2 d6 ck200_l ck200b_l pair26 vdd vss ser_mux2
xmux15 d1 d5 ck200_l ck200b_l pair15 vdd vss ser_mux2
xmux37 d3 d7 ck200_l ck200b_l pair37 vdd vss ser_mux2
cw_pair04 pair04 vss 5f $ 30 um
cw_pair26 pair26 vss 5f $ 30 um
cw_pair15 pair15 vss 5f $ 30 um
cw_pair37 pair37 vss 5f $ 30 um

* CK400 STAGE
xmux_even pair04 pair26 ck400_l ck400b_l even vdd vss ser_mux2
xmux_odd pair15 pair37 ck400_l ck400b_l odd vdd vss ser_mux2
cw_even even vss 5f $ 30 um
cw_odd odd vss 5f $ 30 um

* CK800 STAGE
xmux_full even odd ck800_l ck800b_l q vdd vss ser_mux2

.ends serializer
