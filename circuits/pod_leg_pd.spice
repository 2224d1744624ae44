.subckt pod_leg_pd pad en code5 code4 code3 code2 code1 code0 vddq vss

* Every segment is one poly body, widened from 1 um (one unit) to 1.5 um (eight units) so that
* the head resistance and the corner shift of the poly width move each segment by nearly the same
* fraction, which keeps each step within 2 % of a unit at every corner. The switches are fingers
* of one width with m and mult, because a wider device would see a smaller threshold shift at ss
* and ff than the one-unit finger and would break the binary ratios.
*
* Every poly carries m=1. ngspice passes a parent's multiplier into a kit subcircuit only when
* some line calls that subcircuit with m, so without it a leg instance with m=4 would multiply
* its switches and drivers but leave every poly single.

* ALWAYS-ON SEGMENT
xa1n enb en vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xa1p enb en vddq vddq sky130_fd_pr__pfet_01v8 w=5.4 l=0.15 ad=0.783 as=1.566 pd=5.98 ps=11.96 $ p/n of 3 for equal edges
xa2n gate_on enb vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ 46 um of switch gate
xa2p gate_on enb vddq vddq sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=2.61 as=3.48 pd=19.74 ps=26.32
xsw_on leg_on gate_on vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.0943 as=0.0943 pd=1.23 ps=1.23 mult=70 m=70
xr_on pad leg_on vss sky130_fd_pr__res_high_po w=6 l=4.74 m=1 $ 70 units, 6 um wide for the leg current

* TRIM BIT 5
xn5a nand5 en mid5 vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
xn5b mid5 code5 vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
xp5a nand5 en vddq vddq sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp5b nand5 code5 vddq vddq sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xi5n gate5 nand5 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 21 um of switch gate
xi5p gate5 nand5 vddq vddq sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=1.305 as=1.9575 pd=10.16 ps=15.24
xsw5a leg5a gate5 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.0943 as=0.0943 pd=1.23 ps=1.23 mult=8 m=8
xr5a pad leg5a vss sky130_fd_pr__res_high_po w=1.5 l=11.95 m=1 $ four copies of the 8-unit segment
xsw5b leg5b gate5 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.0943 as=0.0943 pd=1.23 ps=1.23 mult=8 m=8
xr5b pad leg5b vss sky130_fd_pr__res_high_po w=1.5 l=11.95 m=1
xsw5c leg5c gate5 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.0943 as=0.0943 pd=1.23 ps=1.23 mult=8 m=8
xr5c pad leg5c vss sky130_fd_pr__res_high_po w=1.5 l=11.95 m=1
xsw5d leg5d gate5 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.0943 as=0.0943 pd=1.23 ps=1.23 mult=8 m=8
xr5d pad leg5d vss sky130_fd_pr__res_high_po w=1.5 l=11.95 m=1

* TRIM BIT 4
xn4a nand4 en mid4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn4b mid4 code4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp4a nand4 en vddq vddq sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp4b nand4 code4 vddq vddq sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xi4n gate4 nand4 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 10 um of switch gate
xi4p gate4 nand4 vddq vddq sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=0.6525 as=1.305 pd=5.08 ps=10.16
xsw4a leg4a gate4 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.0943 as=0.0943 pd=1.23 ps=1.23 mult=8 m=8
xr4a pad leg4a vss sky130_fd_pr__res_high_po w=1.5 l=11.95 m=1 $ two copies of the 8-unit segment
xsw4b leg4b gate4 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.0943 as=0.0943 pd=1.23 ps=1.23 mult=8 m=8
xr4b pad leg4b vss sky130_fd_pr__res_high_po w=1.5 l=11.95 m=1

* TRIM BIT 3
xn3a nand3 en mid3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn3b mid3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp3a nand3 en vddq vddq sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xp3b nand3 code3 vddq vddq sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xi3n gate3 nand3 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ 5 um of switch gate
xi3p gate3 nand3 vddq vddq sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xsw3 leg3 gate3 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.0943 as=0.0943 pd=1.23 ps=1.23 mult=8 m=8
xr3 pad leg3 vss sky130_fd_pr__res_high_po w=1.5 l=11.95 m=1 $ 0.6 % sigma

* TRIM BIT 2
xn2a nand2 en mid2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2b mid2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2a nand2 en vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2b nand2 code2 vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2n gate2 nand2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2p gate2 nand2 vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2 leg2 gate2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.0943 as=0.0943 pd=1.23 ps=1.23 mult=4 m=4
xr2 pad leg2 vss sky130_fd_pr__res_high_po w=1.5 l=25.12 m=1

* TRIM BIT 1
xn1a nand1 en mid1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn1b mid1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1a nand1 en vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1b nand1 code1 vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1n gate1 nand1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1p gate1 nand1 vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsw1 leg1 gate1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.0943 as=0.0943 pd=1.23 ps=1.23 mult=2 m=2
xr1 pad leg1 vss sky130_fd_pr__res_high_po w=1.2 l=40.93 m=1

* TRIM BIT 0
xn0a nand0 en mid0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn0b mid0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp0a nand0 en vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp0b nand0 code0 vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi0n gate0 nand0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi0p gate0 nand0 vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsw0 leg0 gate0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ 8 % of its segment at ss
xr0 pad leg0 vss sky130_fd_pr__res_high_po w=1 l=69.02 m=1

.ends pod_leg_pd
