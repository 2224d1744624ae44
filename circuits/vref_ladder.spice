.subckt vref_unit top bottom vss
* The kit resistor ignores m, so the two fingers are separate instances.
xleft top bottom vss sky130_fd_pr__res_high_po_5p73 l=1 $ widest kit poly, head under half the finger
xright top bottom vss sky130_fd_pr__res_high_po_5p73 l=1 $ 65 ohm a unit
.ends vref_unit

.subckt vref_half_unit top bottom vss
xleft top bottom vss vref_unit
xright top bottom vss vref_unit
.ends vref_half_unit

.subckt vref_string top bottom vss
xu0 t1 bottom vss vref_unit
xu1 t2 t1 vss vref_unit
xu2 t3 t2 vss vref_unit
xu3 t4 t3 vss vref_unit
xu4 t5 t4 vss vref_unit
xu5 t6 t5 vss vref_unit
xu6 t7 t6 vss vref_unit
xu7 top t7 vss vref_unit
.ends vref_string

.subckt vref_mux2 zero one sel selb out vddq vss
xzeron zero selb out vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt for the low taps at ss, wide for settling
xzerop zero sel out vddq sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide for settling
xonen one sel out vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xonep one selb out vddq sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends vref_mux2

.subckt vref_octave bottom top c2 c2b c1 c1b c0 c0b out vddq vss

* STRING
xu0 t1 bottom vss vref_unit
xu1 t2 t1 vss vref_unit
xu2 t3 t2 vss vref_unit
xu3 t4 t3 vss vref_unit
xu4 t5 t4 vss vref_unit
xu5 t6 t5 vss vref_unit
xu6 t7 t6 vss vref_unit
xu7 top t7 vss vref_unit

* TAP TREE
xm00 bottom t1 c0 c0b p0 vddq vss vref_mux2
xm01 t2 t3 c0 c0b p1 vddq vss vref_mux2
xm02 t4 t5 c0 c0b p2 vddq vss vref_mux2
xm03 t6 t7 c0 c0b p3 vddq vss vref_mux2
xm10 p0 p1 c1 c1b r0 vddq vss vref_mux2
xm11 p2 p3 c1 c1b r1 vddq vss vref_mux2
xm20 r0 r1 c2 c2b out vddq vss vref_mux2

.ends vref_octave

.subckt vref_ladder code5 code4 code3 code2 code1 code0 vref vhalf vddq vss

* CODE INVERTERS
* Powered from vddq, which equals vdd at every corner, so the code levels need no shifting.
xi0p c0b code0 vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi0n c0b code0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi1p c1b code1 vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n c1b code1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi2p c2b code2 vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2n c2b code2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi3p c3b code3 vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi3n c3b code3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi4p c4b code4 vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi4n c4b code4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi5p c5b code5 vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi5n c5b code5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* LADDER
* 153 units from vss to vddq, with vhalf at 76.5, tap 0 at 79.5 and tap 63 at 142.5. Each half unit
* is two units in parallel, so the ladder has one kind of finger and its ratios hold at every corner.
xlow0 l8 vss vss vref_string
xlow1 l16 l8 vss vref_string
xlow2 l24 l16 vss vref_string
xlow3 l32 l24 vss vref_string
xlow4 l40 l32 vss vref_string
xlow5 l48 l40 vss vref_string
xlow6 l56 l48 vss vref_string
xlow7 l64 l56 vss vref_string
xlow8 l72 l64 vss vref_string
xlow9 l73 l72 vss vref_unit
xlow10 l74 l73 vss vref_unit
xlow11 l75 l74 vss vref_unit
xlow12 l76 l75 vss vref_unit
xlow13 vhalf l76 vss vref_half_unit
xlow14 l78 vhalf vss vref_unit
xlow15 l79 l78 vss vref_unit
xlow16 tap0 l79 vss vref_unit
xoct0 tap0 tap8 code2 c2b code1 c1b code0 c0b oct0 vddq vss vref_octave
xoct1 tap8 tap16 code2 c2b code1 c1b code0 c0b oct1 vddq vss vref_octave
xoct2 tap16 tap24 code2 c2b code1 c1b code0 c0b oct2 vddq vss vref_octave
xoct3 tap24 tap32 code2 c2b code1 c1b code0 c0b oct3 vddq vss vref_octave
xoct4 tap32 tap40 code2 c2b code1 c1b code0 c0b oct4 vddq vss vref_octave
xoct5 tap40 tap48 code2 c2b code1 c1b code0 c0b oct5 vddq vss vref_octave
xoct6 tap48 tap56 code2 c2b code1 c1b code0 c0b oct6 vddq vss vref_octave
xoct7 tap56 tap64 code2 c2b code1 c1b code0 c0b oct7 vddq vss vref_octave
xhigh0 h72 tap64 vss vref_string
xhigh1 h73 h72 vss vref_unit
xhigh2 vddq h73 vss vref_half_unit

* OCTAVE TREE
xm30 oct0 oct1 code3 c3b q0 vddq vss vref_mux2
xm31 oct2 oct3 code3 c3b q1 vddq vss vref_mux2
xm32 oct4 oct5 code3 c3b q2 vddq vss vref_mux2
xm33 oct6 oct7 code3 c3b q3 vddq vss vref_mux2
xm40 q0 q1 code4 c4b w0 vddq vss vref_mux2
xm41 q2 q3 code4 c4b w1 vddq vss vref_mux2
xm50 w0 w1 code5 c5b vref vddq vss vref_mux2

* DECOUPLING
xdecap vref vss sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2 m=2 $ 1.5 pF against kick from the equaliser gate

.ends vref_ladder
