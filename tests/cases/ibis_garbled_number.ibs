| The maximum column of [Pulldown] at 0.9 V holds a letter O in place of a zero.
[IBIS Ver]  5.0
[File Name]  ibis_garbled_number.ibs
[File Rev]  1.0
[Component]  case
[Manufacturer]  burlap-strobe
[Package]
| variable  typ  min  max
R_pkg  0  NA  NA
L_pkg  0  NA  NA
C_pkg  0  NA  NA
[Pin]  signal_name  model_name
DQ    dq    dq_driver
VSS   vss   GND
[Model] dq_driver
Model_type I/O
Vinl = 1.16
Vinh = 1.36
C_comp  1.4p  1.5p  1.3p
[Voltage Range]  1.8  1.71  1.89
[Pulldown]
| voltage  I(typ)  I(min)  I(max)
  0.0   0.0      0.0      0.0
  0.9   22.5m    18.0m    3O.0m
  1.8   45.0m    36.0m    60.0m
[Pullup]
| voltage  I(typ)  I(min)
  0.0   0.0      0.0
  0.9  -22.5m   -18.0m
  1.8  -45.0m   -36.0m
[GND Clamp]
| voltage  I(typ)  I(min)  I(max)
 -1.8  -0.8     -0.7     -0.9
  0.0   0.0      0.0      0.0
  1.8   0.0      0.0      0.0
[POWER Clamp]
| voltage  I(typ)  I(min)  I(max)
 -1.8   0.7      0.6      0.8
  0.0   0.0      0.0      0.0
  1.8   0.0      0.0      0.0
[Ramp]
dV/dt_r  0.6/100p  0.5/120p  0.7/80p
dV/dt_f  0.6/100p  0.5/120p  0.7/80p
R_load = 50
[Rising Waveform]
R_fixture = 50
V_fixture = 1.8
| time  V(typ)  V(min)  V(max)
  0.0n  0.80  0.85  0.76
  0.5n  1.30  1.28  1.32
  1.0n  1.80  1.71  1.89
[Falling Waveform]
R_fixture = 50
V_fixture = 1.8
| time  V(typ)  V(min)  V(max)
  0.0n  1.80  1.71  1.89
  0.5n  1.30  1.28  1.32
  1.0n  0.80  0.85  0.76
[End]
