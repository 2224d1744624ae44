.subckt strobe_divider_flop d ck ckb s q qb vdd vss

* LOCAL SET
* While s is high, y is held low in the master and q high in the slave.
xsn sb s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp sb s vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* MASTER
xm1n d ckb x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1p d ck x vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xm2na y x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2nb y s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2pa m x vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm2pb y s m vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm3n yf y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm3p yf y vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm4n yf ck x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm4p yf ckb x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SLAVE
xs1n y ck z vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ widened for clock-to-output delay
xs1p y ckb z vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xs2na q z n vss sky130_fd_pr__nfet_01v8 w=1.28 l=0.15 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
xs2nb n sb vss vss sky130_fd_pr__nfet_01v8 w=1.28 l=0.15 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
xs2pa q z vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
xs2pb q sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3n qb q vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ also drives the qb output
xs3p qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 nf=1 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
xs4n qb ckb z vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs4p qb ck z vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends strobe_divider_flop

.subckt strobe_divider_driver a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives a clock net and its wire
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends strobe_divider_driver

.subckt strobe_divider strobe strobeb rst ck2e ck2eb ck4e ck4eb ck2o ck2ob ck4o ck4ob wclk vdd vss

* STROBE INPUTS
* Each phase inverts the opposite strobe, so one gate stands between the delay line and every flop,
* and the two phases serve as the clock pair of every flop.
xrise strobeb rise vdd vss strobe_divider_driver
xfall strobe fall vdd vss strobe_divider_driver

* RESET SYNCHRONISER
xsync1 vss rise fall rst first firstb vdd vss strobe_divider_flop
xsync2 first rise fall rst hold run vdd vss strobe_divider_flop

* EVEN HALF COUNTER
* Runs on the falling strobe, which comes near the middle of each bit from the even slicer.
xhalf c2b fall rise hold c2 c2b vdd vss strobe_divider_flop
xquarter c4next fall rise hold c4 c4b vdd vss strobe_divider_flop
* c4 toggles on the edge where c2 falls.
xt1n c4b c2 c4next vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt1p c4b c2b c4next vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xt2n c4 c2b c4next vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt2p c4 c2 c4next vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* ODD HALF COPY
* The odd half copies the even counter on the next rising strobe, so it can never start on its own.
xhalfodd c2 rise fall hold o2 o2b vdd vss strobe_divider_flop
xquarterodd c4 rise fall hold o4 o4b vdd vss strobe_divider_flop
xword c4 rise fall hold word wordb vdd vss strobe_divider_flop

* OUTPUT DRIVERS
xdrive1 c2b ck2e vdd vss strobe_divider_driver
xdrive2 c2 ck2eb vdd vss strobe_divider_driver
xdrive3 c4b ck4e vdd vss strobe_divider_driver
xdrive4 c4 ck4eb vdd vss strobe_divider_driver
xdrive5 o2b ck2o vdd vss strobe_divider_driver
xdrive6 o2 ck2ob vdd vss strobe_divider_driver
xdrive7 o4b ck4o vdd vss strobe_divider_driver
xdrive8 o4 ck4ob vdd vss strobe_divider_driver
xdrive9 word wclk vdd vss strobe_divider_driver

.ends strobe_divider
