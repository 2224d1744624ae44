.subckt demux4_flop d ck ckb q vdd vss

* MASTER
xm1n d ckb x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p d ck x vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xm2n y x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2p y x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm3n yf y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm3p yf y vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm4n yf ck x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm4p yf ckb x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SLAVE
xs1n y ck z vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs1p y ckb z vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xs2n q z vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ drives the output wire
xs2p q z vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
xs3n zf q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3p zf q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs4n zf ckb z vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs4p zf ck z vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends demux4_flop

.subckt demux4 d ck ckb ck2 ck2b q3 q2 q1 q0 vdd vss

* HALF-RATE RANK
xfirst d ck ckb rising vdd vss demux4_flop
xsecond d ckb ck falling vdd vss demux4_flop
xalign falling ck ckb aligned vdd vss demux4_flop

* QUARTER-RATE RANK
* ck2 toggles on the falling edge of ck, one strobe period after rising and aligned have moved.
xlate3 rising ck2 ck2b q3 vdd vss demux4_flop
xlate2 aligned ck2 ck2b q2 vdd vss demux4_flop
xearly1 rising ck2b ck2 early1 vdd vss demux4_flop
xearly0 aligned ck2b ck2 early0 vdd vss demux4_flop
xword1 early1 ck2 ck2b q1 vdd vss demux4_flop
xword0 early0 ck2 ck2b q0 vdd vss demux4_flop

.ends demux4
