.subckt pod_driver d oe odt_en pu5 pu4 pu3 pu2 pu1 pu0 pd5 pd4 pd3 pd2 pd1 pd0 pad vdd vddq vss

* DATA DELAY CHAIN
* The pull-up request is the AND of taps 2 and 4, so the pull-up legs turn off early and on
* late. The pull-down leg takes tap 5 and switches between them, which avoids crowbar current.
xc1n tap1 d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1p tap1 d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc2n tap2 tap1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives a nand input and the chain
xc2p tap2 tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc3n tap3 tap2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc3p tap3 tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc4n tap4 tap3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives a nand input and the chain
xc4p tap4 tap3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc5n tap5 tap4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives a nand input
xc5p tap5 tap4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* MODE DECODE
xm1n oe_n oe vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p oe_n oe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm2na odt_off oe_n odt_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm2nb odt_mid odt_en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm2pa odt_off oe_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm2pb odt_off odt_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* PULL-UP ENABLES
xu1na pu_req_n tap2 pu_mid1 vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ stack of three
xu1nb pu_mid1 tap4 pu_mid2 vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
xu1nc pu_mid2 oe vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
xu1pa pu_req_n tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fanout 4 into the enable drivers
xu1pb pu_req_n tap4 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu1pc pu_req_n oe vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xu2na en_pu_odt pu_req_n pu_mid3 vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ four legs and their wire
xu2nb pu_mid3 odt_off vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xu2pa en_pu_odt pu_req_n vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58
xu2pb en_pu_odt odt_off vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58
xu3n en_pu pu_req_n vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ two legs, same delay as legs 0 to 3
xu3p en_pu pu_req_n vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58

* PULL-DOWN ENABLE
xd1na pd_req_n tap5 pd_mid vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ stacked pair
xd1nb pd_mid oe vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
xd1pa pd_req_n tap5 vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ fanout 4 into the enable driver
xd1pb pd_req_n oe vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
xd2n en_pd pd_req_n vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ six legs, fast turn-off
xd2p en_pd pd_req_n vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ slow turn-on, matches the pad edges

cw_en_pu_odt en_pu_odt vss 22.5f $ ~150 um
cw_en_pu en_pu vss 12f $ ~80 um
cw_en_pd en_pd vss 30f $ ~200 um

* LEGS
* Identical legs are one instance with m, to save simulation time. The legmerge testbench compares
* them with separate legs. The four legs of xpu_odt also form the termination.
xpu_odt pad en_pu_odt pu5 pu4 pu3 pu2 pu1 pu0 vddq vss pod_leg_pu m=4
xpu pad en_pu pu5 pu4 pu3 pu2 pu1 pu0 vddq vss pod_leg_pu m=2
xpd pad en_pd pd5 pd4 pd3 pd2 pd1 pd0 vddq vss pod_leg_pd m=6

cw_pad pad vss 18f $ ~120 um
cw_pu5 pu5 vss 30f $ ~200 um
cw_pu4 pu4 vss 30f $ ~200 um
cw_pu3 pu3 vss 30f $ ~200 um
cw_pu2 pu2 vss 30f $ ~200 um
cw_pu1 pu1 vss 30f $ ~200 um
cw_pu0 pu0 vss 30f $ ~200 um
cw_pd5 pd5 vss 30f $ ~200 um
cw_pd4 pd4 vss 30f $ ~200 um
cw_pd3 pd3 vss 30f $ ~200 um
cw_pd2 pd2 vss 30f $ ~200 um
cw_pd1 pd1 vss 30f $ ~200 um
cw_pd0 pd0 vss 30f $ ~200 um

.ends pod_driver
