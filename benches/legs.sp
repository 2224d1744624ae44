legs: leg resistance against code at VDDQ/2 and the driver's pin capacitance

.include circuits/pod_driver.spice

* SUPPLIES, ENABLE AND CODE
vdd vdd 0 {vdd}
vddq vddq 0 {vddq}
ven en_source 0 {vdd}
ren en_source en 50
vc5 c5_source 0 0
vc4 c4_source 0 0
vc3 c3_source 0 0
vc2 c2_source 0 0
vc1 c1_source 0 0
vc0 c0_source 0 0
rc5 c5_source c5 50
rc4 c4_source c4 50
rc3 c3_source c3 50
rc2 c2_source c2 50
rc1 c1_source c1 50
rc0 c0_source c0 50
cw_en en 0 15f $ ~100 um
cw_c5 c5 0 30f $ ~200 um
cw_c4 c4 0 30f $ ~200 um
cw_c3 c3 0 30f $ ~200 um
cw_c2 c2 0 30f $ ~200 um
cw_c1 c1 0 30f $ ~200 um
cw_c0 c0 0 30f $ ~200 um

* LEGS HELD AT VDDQ/2
vup up 0 {vddq/2}
xup up en c5 c4 c3 c2 c1 c0 vddq 0 pod_leg_pu
vdown down 0 {vddq/2}
xdown down en c5 c4 c3 c2 c1 c0 vddq 0 pod_leg_pd

* DRIVER WITH EVERY LEG OFF
vpin pin_source 0 dc {vddq/2} ac 1
rpin pin_source pin 50
xdriver 0 0 0 c5 c4 c3 c2 c1 c0 c5 c4 c3 c2 c1 c0 pin vdd vddq 0 pod_driver

.control
set num_threads=1
let supply = @vdd[dc]
let half = @vup[dc]
let pullup = vector(64)
let pulldown = vector(64)
let code = 0

* CODE SWEEP
while code lt 64
  let level5 = supply*floor(code/32)
  let level4 = supply*(floor(code/16) - 2*floor(code/32))
  let level3 = supply*(floor(code/8) - 2*floor(code/16))
  let level2 = supply*(floor(code/4) - 2*floor(code/8))
  let level1 = supply*(floor(code/2) - 2*floor(code/4))
  let level0 = supply*(code - 2*floor(code/2))
  alter vc5 dc = $&level5
  alter vc4 dc = $&level4
  alter vc3 dc = $&level3
  alter vc2 dc = $&level2
  alter vc1 dc = $&level1
  alter vc0 dc = $&level0
  op
  let const.pullup[const.code] = const.half/i(vup)
  let const.pulldown[const.code] = -const.half/i(vdown)
  destroy all
  let code = code + 1
end

* STEPS AND ENDS
* A step is the fall of resistance from one code to the next, in ohm, and in percent of the
* lower value. The LSB is the larger step on either side of the code nearest 240 ohm.
let step_min = 1e9
let step_max = 0
let lsb = 0
let end_low = 0
let end_high = 1e9
let near_pu = 0
let near_pd = 0
let leg = 0
while leg lt 2
  if leg eq 0
    let table = pullup
  else
    let table = pulldown
  end
  let nearest = 0
  let code = 0
  while code lt 64
    if abs(table[code] - 240) lt abs(table[nearest] - 240)
      let nearest = code
    end
    if code lt 63
      let step = table[code] - table[code + 1]
      let percent = 100*step/table[code + 1]
      if step lt step_min
        let step_min = step
      end
      if percent gt step_max
        let step_max = percent
      end
    end
    let code = code + 1
  end
  let code = nearest - 1
  while code le nearest
    if code ge 0
      if code lt 63
        let percent = 100*(table[code] - table[code + 1])/table[code + 1]
        if percent gt lsb
          let lsb = percent
        end
      end
    end
    let code = code + 1
  end
  if table[0] gt end_low
    let end_low = table[0]
  end
  if table[63] lt end_high
    let end_high = table[63]
  end
  if leg eq 0
    let near_pu = nearest
  else
    let near_pd = nearest
  end
  let leg = leg + 1
end

let code = 0
while code lt 64
  let up = pullup[code]
  let down = pulldown[code]
  echo "leg code $&code pull-up $&up pull-down $&down ohm"
  let code = code + 1
end

* PIN CAPACITANCE
ac lin 1 800meg 800meg
let pin_capacitance = imag(-i(vpin)/v(pin))/(2*pi*800e6)
let pin_capacitance_ff = real(pin_capacitance)*1e15

let r_pu_240 = pullup[near_pu]
let r_pd_240 = pulldown[near_pd]
echo "step_min_ohm = $&step_min"
echo "step_max_pct = $&step_max"
echo "lsb_pct = $&lsb"
echo "r_code0_ohm = $&end_low"
echo "r_code63_ohm = $&end_high"
echo "code_240_pu = $&near_pu"
echo "code_240_pd = $&near_pd"
echo "r_240_pu_ohm = $&r_pu_240"
echo "r_240_pd_ohm = $&r_pd_240"
echo "pin_capacitance_ff = $&pin_capacitance_ff"
.endc

.end
