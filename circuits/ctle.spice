.subckt ctle inp vref boost2 boost1 boost0 ibias outp outn vdd vss

* BIAS MIRROR
* The tail drains follow the pad level, and their overlap charge moves a bare mirror gate for
* several nanoseconds. The capacitor keeps that kick small, so the first edge after a run is on time.
xbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 1:10 to each tail
xdecap ibias vss sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2 m=4 $ 6 pF on the mirror gate

* TAILS
* Minimum length keeps the drain junctions small, so the source nodes slew with the pad. With
* the dq gate at 0.55 V the dq pair device is cut off and its tail is fed through the
* degeneration from the vref side, which leaves it saturated for vref above 1.03 V at ss.
xtailp sp ibias vss vss sky130_fd_pr__nfet_01v8 w=150 l=0.15 ad=43.5 as=43.5 pd=300.58 ps=300.58 $ 0.46 mA, vdsat 0.08 V at ss
xtailn sn ibias vss vss sky130_fd_pr__nfet_01v8 w=150 l=0.15 ad=43.5 as=43.5 pd=300.58 ps=300.58 $ matched to xtailp

* INPUT PAIR
xinp outn inp sp vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ low vgs for a 0.55 V zero
xinn outp vref sn vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ matched to xinp

* LOADS
xloadp vdd outp vss sky130_fd_pr__res_high_po_1p41 l=2.3 $ 0.8 kohm, output near 1.4 V
xloadn vdd outn vss sky130_fd_pr__res_high_po_1p41 l=2.3 $ matched to xloadp

* DEGENERATION RESISTORS
* A branch is switched in while its boost bit is low, so code 7 leaves the fixed resistor alone.
* The kit resistor ignores m, so each branch has its own length.
xrfixed sp sn vss sky130_fd_pr__res_high_po_1p41 l=2.63 $ 0.88 kohm at code 7
xr0 sp rs0 vss sky130_fd_pr__res_high_po_1p41 l=14.14 $ 3.5 kohm, lsb
xr1 sp rs1 vss sky130_fd_pr__res_high_po_1p41 l=6.47 $ 1.77 kohm, half of xr0
xr2 sp rs2 vss sky130_fd_pr__res_high_po_1p41 l=2.63 $ 0.88 kohm, quarter of xr0
xsr0 rs0 boostb0 sn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.2 kohm on, 6% of xr0 at ss
xsr1 rs1 boostb1 sn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 $ scaled with branch
xsr2 rs2 boostb2 sn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 $ scaled with branch

* DEGENERATION CAPACITORS
* The switches sit on the vref side, which stays low enough for a full nfet gate drive. The
* xhigh resistors hold an open branch at the vref-side level instead of letting it float.
xcfixed sp sn sky130_fd_pr__cap_mim_m3_1 w=11.25 l=11.25 $ 0.26 pF at code 0
xc0 sp cs0 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5 $ 0.19 pF unit
xc1 sp cs1 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5 m=2 $ two units
xc2 sp cs2 sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5 m=4 $ four units
xsc0 cs0 boost0 sn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.3 kohm on, pole near 3 GHz at ss
xsc1 cs1 boost1 sn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 $ scaled with branch
xsc2 cs2 boost2 sn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 $ scaled with branch
xhold0 cs0 sn vss sky130_fd_pr__res_xhigh_po_0p35 l=3.5 $ 25 kohm, dc path only
xhold1 cs1 sn vss sky130_fd_pr__res_xhigh_po_0p35 l=3.5 $ 25 kohm, dc path only
xhold2 cs2 sn vss sky130_fd_pr__res_xhigh_po_0p35 l=3.5 $ 25 kohm, dc path only

* CODE INVERTERS
xinv0p boostb0 boost0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static code
xinv0n boostb0 boost0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static code
xinv1p boostb1 boost1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static code
xinv1n boostb1 boost1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static code
xinv2p boostb2 boost2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static code
xinv2n boostb2 boost2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static code

.ends ctle
