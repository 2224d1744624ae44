legmerge: driver legs as separate instances against legs merged with m

* SUPPLIES AND CODE
* Code 45 turns on the 32-, 8-, 4- and 1-unit segments, so each kind of segment switches.
vdd vdd 0 {vdd}
vddq vddq 0 {vddq}
vhalf half 0 {vddq/2}
vc5 c5_source 0 {vdd}
vc4 c4_source 0 0
vc3 c3_source 0 {vdd}
vc2 c2_source 0 {vdd}
vc1 c1_source 0 0
vc0 c0_source 0 {vdd}
rc5 c5_source c5 50
rc4 c4_source c4 50
rc3 c3_source c3 50
rc2 c2_source c2 50
rc1 c1_source c1 50
rc0 c0_source c0 50
cw_c5 c5 0 30f $ ~200 um
cw_c4 c4 0 30f $ ~200 um
cw_c3 c3 0 30f $ ~200 um
cw_c2 c2 0 30f $ ~200 um
cw_c1 c1 0 30f $ ~200 um
cw_c0 c0 0 30f $ ~200 um

* LEG ENABLES
* Three pulses of 1.25 ns drive the pad, then the pull-down turns off and the four termination
* legs stay on. The pull-down enable falls 100 ps before the pull-up enables rise and rises
* 100 ps after they fall, as the pre-driver orders them.
vodt odt_source 0 pwl(0 0 1.1n 0 1.16n {vdd} 2.35n {vdd} 2.41n 0 3.6n 0 3.66n {vdd} 4.85n {vdd} 4.91n 0
+ 6.1n 0 6.16n {vdd} 7.35n {vdd} 7.41n 0 8n 0 8.06n {vdd} 10n {vdd})
vpu pu_source 0 pwl(0 0 1.1n 0 1.16n {vdd} 2.35n {vdd} 2.41n 0 3.6n 0 3.66n {vdd} 4.85n {vdd} 4.91n 0
+ 6.1n 0 6.16n {vdd} 7.35n {vdd} 7.41n 0 10n 0)
vpd pd_source 0 pwl(0 {vdd} 1n {vdd} 1.06n 0 2.45n 0 2.51n {vdd} 3.5n {vdd} 3.56n 0 4.95n 0 5.01n {vdd}
+ 6n {vdd} 6.06n 0 7.45n 0 7.51n {vdd} 8n {vdd} 8.06n 0 10n 0)
rodt odt_source en_odt 50
rpu pu_source en_pu 50
rpd pd_source en_pd 50
cw_en_odt en_odt 0 22.5f $ ~150 um
cw_en_pu en_pu 0 12f $ ~80 um
cw_en_pd en_pd 0 30f $ ~200 um

* SEPARATE LEGS
xsep0 pad_separate en_odt c5 c4 c3 c2 c1 c0 vddq 0 pod_leg_pu
xsep1 pad_separate en_odt c5 c4 c3 c2 c1 c0 vddq 0 pod_leg_pu
xsep2 pad_separate en_odt c5 c4 c3 c2 c1 c0 vddq 0 pod_leg_pu
xsep3 pad_separate en_odt c5 c4 c3 c2 c1 c0 vddq 0 pod_leg_pu
xsep4 pad_separate en_pu c5 c4 c3 c2 c1 c0 vddq 0 pod_leg_pu
xsep5 pad_separate en_pu c5 c4 c3 c2 c1 c0 vddq 0 pod_leg_pu
xsepd0 pad_separate en_pd c5 c4 c3 c2 c1 c0 vddq 0 pod_leg_pd
xsepd1 pad_separate en_pd c5 c4 c3 c2 c1 c0 vddq 0 pod_leg_pd
xsepd2 pad_separate en_pd c5 c4 c3 c2 c1 c0 vddq 0 pod_leg_pd
xsepd3 pad_separate en_pd c5 c4 c3 c2 c1 c0 vddq 0 pod_leg_pd
xsepd4 pad_separate en_pd c5 c4 c3 c2 c1 c0 vddq 0 pod_leg_pd
xsepd5 pad_separate en_pd c5 c4 c3 c2 c1 c0 vddq 0 pod_leg_pd

* MERGED LEGS
xmerged_odt pad_merged en_odt c5 c4 c3 c2 c1 c0 vddq 0 pod_leg_pu m=4
xmerged_pu pad_merged en_pu c5 c4 c3 c2 c1 c0 vddq 0 pod_leg_pu m=2
xmerged_pd pad_merged en_pd c5 c4 c3 c2 c1 c0 vddq 0 pod_leg_pd m=6

* CHANNEL LOADS
cw_separate pad_separate 0 18f $ ~120 um
cw_merged pad_merged 0 18f $ ~120 um
rload_separate pad_separate half 50
rload_merged pad_merged half 50
cload_separate pad_separate 0 200f
cload_merged pad_merged 0 200f

.control
set num_threads=1
tran 5p 10n

* LEVELS AND CROSSINGS
* Both pads are timed at the middle of the separate pad's own levels.
meas tran low_first find v(pad_separate) at=1.05n
meas tran high_first find v(pad_separate) at=2.3n
meas tran low_last find v(pad_separate) at=7.95n
meas tran odt_level find v(pad_separate) at=10n
let middle = (low_first + high_first)/2
let odt_middle = (low_last + odt_level)/2
let crossing_worst = 0
let level_worst = 0

let edge = 1
while edge le 3
  meas tran rise_separate when v(pad_separate)=$&middle rise=$&edge
  meas tran rise_merged when v(pad_merged)=$&middle rise=$&edge
  meas tran fall_separate when v(pad_separate)=$&middle fall=$&edge
  meas tran fall_merged when v(pad_merged)=$&middle fall=$&edge
  let difference = abs(rise_merged - rise_separate)
  if difference gt crossing_worst
    let crossing_worst = difference
  end
  let difference = abs(fall_merged - fall_separate)
  if difference gt crossing_worst
    let crossing_worst = difference
  end
  let edge = edge + 1
end
meas tran odt_separate when v(pad_separate)=$&odt_middle rise=1 td=7.9n
meas tran odt_merged when v(pad_merged)=$&odt_middle rise=1 td=7.9n
let difference = abs(odt_merged - odt_separate)
if difference gt crossing_worst
  let crossing_worst = difference
end

foreach moment 1.05n 2.3n 3.55n 4.8n 6.05n 7.3n 7.95n 10n
  meas tran level_separate find v(pad_separate) at=$moment
  meas tran level_merged find v(pad_merged) at=$moment
  let difference = abs(level_merged - level_separate)
  if difference gt level_worst
    let level_worst = difference
  end
end

let crossing_ps = crossing_worst*1e12
let level_mv = level_worst*1e3
let odt_mv = odt_level*1e3
echo "crossing_difference_ps = $&crossing_ps"
echo "level_difference_mv = $&level_mv"
echo "odt_level_mv = $&odt_mv"
.endc

.end
