.subckt pod_leg_pu pad en code5 code4 code3 code2 code1 code0 vddq vss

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
xa1n ena en vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
xa1p ena en vddq vddq sky130_fd_pr__pfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18 $ p/n of 3 for equal edges
xa2n enb ena vss vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18
xa2p enb ena vddq vddq sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=1.45 as=2.175 pd=11.16 ps=16.74
xa3n gate_on enb vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=2.175 pd=11.16 ps=16.74
xa3p gate_on enb vddq vddq sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=4.35 as=5.4375 pd=32.32 ps=40.4 $ 122 um of switch gate
xsw_on leg_on gate_on vddq vddq sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 ad=0.2537 as=0.2537 pd=2.33 ps=2.33 mult=70 m=70
xr_on pad leg_on vss sky130_fd_pr__res_high_po w=6 l=4.6 m=1 $ 70 units, 6 um wide for the leg current

* TRIM BIT 5
xn5a nand5 en mid5 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xn5b mid5 code5 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xp5a nand5 en vddq vddq sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98
xp5b nand5 code5 vddq vddq sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98
xb5n and5 nand5 vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98
xb5p and5 nand5 vddq vddq sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=0.725 as=1.45 pd=5.58 ps=11.16
xi5n gate5 and5 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=1.45 pd=5.58 ps=11.16
xi5p gate5 and5 vddq vddq sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=2.175 as=3.2625 pd=16.16 ps=24.24 $ 56 um of switch gate
xsw5a leg5a gate5 vddq vddq sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 ad=0.2537 as=0.2537 pd=2.33 ps=2.33 mult=8 m=8
xr5a pad leg5a vss sky130_fd_pr__res_high_po w=1.5 l=11.66 m=1 $ four copies of the 8-unit segment
xsw5b leg5b gate5 vddq vddq sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 ad=0.2537 as=0.2537 pd=2.33 ps=2.33 mult=8 m=8
xr5b pad leg5b vss sky130_fd_pr__res_high_po w=1.5 l=11.66 m=1
xsw5c leg5c gate5 vddq vddq sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 ad=0.2537 as=0.2537 pd=2.33 ps=2.33 mult=8 m=8
xr5c pad leg5c vss sky130_fd_pr__res_high_po w=1.5 l=11.66 m=1
xsw5d leg5d gate5 vddq vddq sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 ad=0.2537 as=0.2537 pd=2.33 ps=2.33 mult=8 m=8
xr5d pad leg5d vss sky130_fd_pr__res_high_po w=1.5 l=11.66 m=1

* TRIM BIT 4
xn4a nand4 en mid4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xn4b mid4 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp4a nand4 en vddq vddq sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xp4b nand4 code4 vddq vddq sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xb4n and4 nand4 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xb4p and4 nand4 vddq vddq sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xi4n gate4 and4 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xi4p gate4 and4 vddq vddq sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=1.0875 as=2.175 pd=8.08 ps=16.16 $ 28 um of switch gate
xsw4a leg4a gate4 vddq vddq sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 ad=0.2537 as=0.2537 pd=2.33 ps=2.33 mult=8 m=8
xr4a pad leg4a vss sky130_fd_pr__res_high_po w=1.5 l=11.66 m=1 $ two copies of the 8-unit segment
xsw4b leg4b gate4 vddq vddq sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 ad=0.2537 as=0.2537 pd=2.33 ps=2.33 mult=8 m=8
xr4b pad leg4b vss sky130_fd_pr__res_high_po w=1.5 l=11.66 m=1

* TRIM BIT 3
xn3a nand3 en mid3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn3b mid3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp3a nand3 en vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp3b nand3 code3 vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb3n and3 nand3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb3p and3 nand3 vddq vddq sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xi3n gate3 and3 vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xi3p gate3 and3 vddq vddq sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 $ 14 um of switch gate
xsw3 leg3 gate3 vddq vddq sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 ad=0.2537 as=0.2537 pd=2.33 ps=2.33 mult=8 m=8
xr3 pad leg3 vss sky130_fd_pr__res_high_po w=1.5 l=11.66 m=1 $ 0.6 % sigma

* TRIM BIT 2
xn2a nand2 en mid2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2b mid2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2a nand2 en vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2b nand2 code2 vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb2n and2 nand2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb2p and2 nand2 vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi2n gate2 and2 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xi2p gate2 and2 vddq vddq sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ 7 um of switch gate
xsw2 leg2 gate2 vddq vddq sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 ad=0.2537 as=0.2537 pd=2.33 ps=2.33 mult=4 m=4
xr2 pad leg2 vss sky130_fd_pr__res_high_po w=1.5 l=24.54 m=1

* TRIM BIT 1
xn1a nand1 en mid1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn1b mid1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1a nand1 en vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1b nand1 code1 vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb1n and1 nand1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb1p and1 nand1 vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi1n gate1 and1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1p gate1 and1 vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw1 leg1 gate1 vddq vddq sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 ad=0.2537 as=0.2537 pd=2.33 ps=2.33 mult=2 m=2
xr1 pad leg1 vss sky130_fd_pr__res_high_po w=1.2 l=40.01 m=1

* TRIM BIT 0
xn0a nand0 en mid0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn0b mid0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp0a nand0 en vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp0b nand0 code0 vddq vddq sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb0n and0 nand0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb0p and0 nand0 vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi0n gate0 and0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi0p gate0 and0 vddq vddq sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsw0 leg0 gate0 vddq vddq sky130_fd_pr__pfet_01v8 w=1.75 l=0.15 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ 8.4 % of its segment at ss
xr0 pad leg0 vss sky130_fd_pr__res_high_po w=1 l=67.48 m=1

.ends pod_leg_pu
