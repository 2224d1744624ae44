.subckt ctle inp vref boost2 boost1 boost0 ibias outp outn vdd vss

* ATTENUATORS
* Each gate sits halfway between its input and VDD, so below the divider's corner the pair sees half
* the pad swing at a common level of about 1.5 V, and the DQ device and the tails stay in their
* working range from a pad at 0.55 V to one at VDDQ + 0.3 V. The pad side draws 0.17 to 0.26 mA from
* VDD at the far zero.
xattpad inp gp vss sky130_fd_pr__res_high_po_1p41 l=10 $ 3.1 kohm at ss
xatttop vdd gp vss sky130_fd_pr__res_high_po_1p41 l=10
xattpadc inp gp sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 0.053 pF, smaller than xatttopc with the gate, so above the resistors' corner the divider passes less than half and rolls the top code off above Nyquist
xatttopc vdd gp sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ 0.065 pF, with the gate it sets the divider ratio above the resistors' corner
* Vref is a ladder tap, so its divider is high-ohmic (under 1 uA). The capacitors carry a code
* step to the gate at once and hold the gate against the slicers' kickback.
xattref vref gn vss sky130_fd_pr__res_xhigh_po_0p35 l=35 $ 0.3 Mohm at ss
xattreftop vdd gn vss sky130_fd_pr__res_xhigh_po_0p35 l=35
xattrefc vref gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF
xattreftopc vdd gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* BIAS MIRROR
* The source nodes follow the pad, and the overlap charge of the tails kicks the mirror gate.
xbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 1:10 by width to each tail
xdecap ibias vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ 1.2 pF

* TAILS
xtailp sp ibias vss vss sky130_fd_pr__nfet_01v8 w=150 l=1 ad=43.5 as=43.5 pd=300.58 ps=300.58 $ long, 3 to 3.5 % change from a zero to a one
xtailn sn ibias vss vss sky130_fd_pr__nfet_01v8 w=150 l=1 ad=43.5 as=43.5 pd=300.58 ps=300.58

* INPUT PAIR
* Standard threshold on purpose. With a source near 0.8 V the body effect holds the threshold high
* enough that a gate at 1.86 V (pad at VDDQ + 0.3 V, ss) leaves the dq device saturated. Narrow
* devices keep the source nodes light, because only the tails pull them down.
xinp outn gp sp vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
xinn outp gn sn vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58

* LOADS
* The drop on the dq side with the pad at VDDQ + 0.3 V is about 0.5 V at ss, which leaves the dq
* device 165 mV of saturation margin. A larger load lowers the output pole and adds to the
* first-edge spread.
xloadp vdd outp vss sky130_fd_pr__res_high_po_5p73 l=8.6 $ 0.67 kohm at ss
xloadn vdd outn vss sky130_fd_pr__res_high_po_5p73 l=8.6

* DEGENERATION RESISTORS
* A branch is switched in while its boost bit is low, so code 7 leaves the fixed resistor alone.
* The kit resistor ignores m, so each branch has its own length.
xrfixed sp sn vss sky130_fd_pr__res_high_po_1p41 l=4.94 $ 1.68 kohm at ss and 1.19 at ff, 0.6 V or more of linear range at the gates
xr0 sp rs0 vss sky130_fd_pr__res_high_po_1p41 l=27.8 $ branches scaled with xrfixed, so the codes keep their dc gain steps
xr1 sp rs1 vss sky130_fd_pr__res_high_po_1p41 l=13.3
xr2 sp rs2 vss sky130_fd_pr__res_high_po_1p41 l=6.1
xsr0 rs0 boostb0 sn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.28 kohm on, 3.5 % of xr0 at ss
xsr1 rs1 boostb1 sn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2
xsr2 rs2 boostb2 sn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4

* DEGENERATION CAPACITORS
* The top code's zero sits well below Nyquist and the pad divider rolls the gain off above it, so the
* top code peaks near 800 MHz (730 MHz at ss, 1144 MHz at ff). A lower roll-off delays the DQ's
* crossings, and a larger bank gives more boost than the channel's loss and a longer tail.
* The switches sit on the vref side, whose source node stays near 0.65 V at ss. The xhigh
* resistors hold an open branch at the vref-side level instead of letting it float.
xcfixed sp sn sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ 0.022 pF
xc0 sp cs0 sky130_fd_pr__cap_mim_m3_1 w=5.75 l=5.75 $ 0.070 pF unit, 0.51 pF at the top code: 1/(2 pi Rs Cs) is 185 MHz at ss
xc1 sp cs1 sky130_fd_pr__cap_mim_m3_1 w=5.75 l=5.75 m=2
xc2 sp cs2 sky130_fd_pr__cap_mim_m3_1 w=5.75 l=5.75 m=4
xsc0 cs0 boost0 sn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.36 kohm on at ss, pole far above the band
xsc1 cs1 boost1 sn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2
xsc2 cs2 boost2 sn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4
xhold0 cs0 sn vss sky130_fd_pr__res_xhigh_po_0p35 l=3.5 $ 25 kohm
xhold1 cs1 sn vss sky130_fd_pr__res_xhigh_po_0p35 l=3.5
xhold2 cs2 sn vss sky130_fd_pr__res_xhigh_po_0p35 l=3.5

* CODE INVERTERS
xinv0p boostb0 boost0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv0n boostb0 boost0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv1p boostb1 boost1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv1n boostb1 boost1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv2p boostb2 boost2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv2n boostb2 boost2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends ctle
