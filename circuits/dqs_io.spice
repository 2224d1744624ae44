.subckt dqs_io dqs_t dqs_c pu5 pu4 pu3 pu2 pu1 pu0 ibias strobe vdd vddq vss

* PADS
xpad_t dqs_t vddq vss dq_pad
xpad_c dqs_c vddq vss dq_pad
cw_t dqs_t vss 9f $ ~60 um from the pad to the legs and the receiver
cw_c dqs_c vss 9f $ ~60 um from the pad to the legs and the receiver

* TERMINATION
* Four always-enabled pull-up legs on each pin give the 60 ohm termination from the same ZQ code
* as the DQ. Each pin's four legs are one instance with m=4.
xodt_t dqs_t vdd pu5 pu4 pu3 pu2 pu1 pu0 vddq vss pod_leg_pu m=4
xodt_c dqs_c vdd pu5 pu4 pu3 pu2 pu1 pu0 vddq vss pod_leg_pu m=4

* RECEIVER
xreceiver dqs_t dqs_c ibias strobe vdd vss dqs_receiver
.ends dqs_io
