.subckt zq_replica zq sel swap clk pu5 pu4 pu3 pu2 pu1 pu0 pd5 pd4 pd3 pd2 pd1 pd0 vhalf cmp vdd vddq vss

* ZQ PIN
xpad zq vddq vss dq_pad
xpu_zq zq vdd pu5 pu4 pu3 pu2 pu1 pu0 vddq vss pod_leg_pu
cw_zq zq vss 15f $ ~100 um from the pad to the leg and the selector

* PULL-DOWN REPLICA
xpu_replica pdnode vdd pu5 pu4 pu3 pu2 pu1 pu0 vddq vss pod_leg_pu
xpd_replica pdnode vdd pd5 pd4 pd3 pd2 pd1 pd0 vddq vss pod_leg_pd
cw_pdnode pdnode vss 7.5f $ ~50 um

* CONTROL INVERTERS
xselbn selb sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xselbp selb sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xswapbn swapb swap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswapbp swapb swap vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_selb selb vss 5f
cw_swapb swapb vss 5f

* NODE SELECTOR
* Every switch is the same transmission gate, so both comparator inputs see the same series
* resistance and the same charge injection whichever way the swap is set.
xselzqn zq selb sense vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1.5 kohm with the pfet, so the inputs settle well inside the 160 ns that the logic waits
xselzqp zq sel sense vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ conducts near VDDQ/2 at ss, where the nfet is weak
xselpdn pdnode sel sense vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselpdp pdnode selb sense vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_sense sense vss 5f

* REFERENCE PATH
* An always-on gate stands for the selector in the reference path to keep the two inputs symmetric.
xrefn vhalf vdd reference vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrefp vhalf vss reference vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_reference reference vss 5f

* SWAP SWITCH
xsensepn sense swapb inp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsensepp sense swap inp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefpn reference swap inp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrefpp reference swapb inp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefnn reference swapb inn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrefnp reference swap inn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsensenn sense swap inn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsensenp sense swapb inn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhold_inp inp vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF holds the input pair's gate kick to a common-mode step that both inputs share
xhold_inn inn vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
cw_inp inp vss 5f
cw_inn inn vss 5f

* COMPARATOR
xcomparator inp inn clk cmp cmpb vdd vss strongarm
cw_clk clk vss 15f $ ~100 um from the logic
cw_cmp cmp vss 15f $ ~100 um to the logic's register
xload_cmpn load_cmp cmp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ register input
xload_cmpp load_cmp cmp vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
cw_cmpb cmpb vss 5f

.ends zq_replica
