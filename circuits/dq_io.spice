.subckt dq_io d oe odt_en pu5 pu4 pu3 pu2 pu1 pu0 pd5 pd4 pd3 pd2 pd1 pd0 vref boost2 boost1 boost0 ibias
+ outp outn pad vdd vddq vss

* DRIVER AND TERMINATION
xdriver d oe odt_en pu5 pu4 pu3 pu2 pu1 pu0 pd5 pd4 pd3 pd2 pd1 pd0 pad vdd vddq vss pod_driver

* PAD
xpad pad vddq vss dq_pad
cw_pad pad vss 9f $ 60 um from the pad to the legs and the equaliser

* RECEIVER
xequaliser pad vref boost2 boost1 boost0 ibias outp outn vdd vss ctle
.ends dq_io
