* A delay line whose unit has lost its width
.subckt dqs_delay_line in sel1 sel0 out outb vdd vss
xheadan head_a in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
xunit0 a0 sel0 a0 vss sky130_fd_pr__nfet_01v8_lvt l=1 nf=1
xunit1 b0 sel1 b0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1
.ends dqs_delay_line
