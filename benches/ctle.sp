ctle: boost at the top code and large-signal behaviour over the pad levels

.include $ROOT/circuits/bias.spice
.param vbalance={0.7*vddq}
.param swing={(vddq-0.6)/2}

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vequaliser vddequaliser 0 {vdd} $ the equaliser's own supply, for its current
vhigh high 0 {vddq} $ reads the corner's vddq into the control section
iib vdd ibias {ctle_bias}
vref vref 0 {vbalance}
vboost2 boost2 0 {vdd}
vboost1 boost1 0 {vdd}
vboost0 boost0 0 {vdd}

* DQ INPUT
* The pattern source starts at zero, so ac and op see the input at the level of vin alone.
* Bits from 0.5 ns, 625 ps each: 16 alternating, 16 zeros, 16 alternating, 16 ones, 16 alternating.
vin dqlevel 0 dc {vbalance} ac 1
vpattern source dqlevel pwl(
+ 0p 0 200p {-swing} 1095p {-swing} 1155p {swing} 1720p {swing} 1780p {-swing} 2345p {-swing}
+ 2405p {swing} 2970p {swing} 3030p {-swing} 3595p {-swing} 3655p {swing} 4220p {swing}
+ 4280p {-swing} 4845p {-swing} 4905p {swing} 5470p {swing} 5530p {-swing} 6095p {-swing}
+ 6155p {swing} 6720p {swing} 6780p {-swing} 7345p {-swing} 7405p {swing} 7970p {swing}
+ 8030p {-swing} 8595p {-swing} 8655p {swing} 9220p {swing} 9280p {-swing} 9845p {-swing}
+ 9905p {swing} 10470p {swing} 10530p {-swing} 20470p {-swing} 20530p {swing} 21095p {swing}
+ 21155p {-swing} 21720p {-swing} 21780p {swing} 22345p {swing} 22405p {-swing} 22970p {-swing}
+ 23030p {swing} 23595p {swing} 23655p {-swing} 24220p {-swing} 24280p {swing} 24845p {swing}
+ 24905p {-swing} 25470p {-swing} 25530p {swing} 26095p {swing} 26155p {-swing} 26720p {-swing}
+ 26780p {swing} 27345p {swing} 27405p {-swing} 27970p {-swing} 28030p {swing} 28595p {swing}
+ 28655p {-swing} 29220p {-swing} 29280p {swing} 29845p {swing} 29905p {-swing} 30470p {-swing}
+ 30530p {swing} 40470p {swing} 40530p {-swing} 41095p {-swing} 41155p {swing} 41720p {swing}
+ 41780p {-swing} 42345p {-swing} 42405p {swing} 42970p {swing} 43030p {-swing} 43595p {-swing}
+ 43655p {swing} 44220p {swing} 44280p {-swing} 44845p {-swing} 44905p {swing} 45470p {swing}
+ 45530p {-swing} 46095p {-swing} 46155p {swing} 46720p {swing} 46780p {-swing} 47345p {-swing}
+ 47405p {swing} 47970p {swing} 48030p {-swing} 48595p {-swing} 48655p {swing} 49220p {swing}
+ 49280p {-swing} 49845p {-swing} 49905p {swing} 50470p {swing} 50530p {-swing})
rsource source inp 50
cw_inp inp 0 9f $ ~60 um

* EQUALISER
xctle inp vref boost2 boost1 boost0 ibias outp outn vddequaliser 0 ctle
cw_outp outp 0 6f $ ~40 um
cw_outn outn 0 6f $ ~40 um
cw_vref vref 0 15f $ ~100 um

* SLICERS
* One slicer evaluates while the other resets, so the ac load is that of normal operation.
vclockrise clockrise_source 0 pulse(0 {vdd} 782.5p 60p 60p 565p 1250p)
vclockfall clockfall_source 0 pulse({vdd} 0 782.5p 60p 60p 565p 1250p)
rclockrise clockrise_source clockrise 50
rclockfall clockfall_source clockfall 50
cw_clockrise clockrise 0 5f $ ~30 um
cw_clockfall clockfall 0 5f $ ~30 um
xrise outp outn clockrise qrise qriseb vdd 0 strongarm
xfall outp outn clockfall qfall qfallb vdd 0 strongarm
cw_qrise qrise 0 5f $ ~30 um
cw_qriseb qriseb 0 5f $ ~30 um
cw_qfall qfall 0 5f $ ~30 um
cw_qfallb qfallb 0 5f $ ~30 um
.nodeset v(xfall.latchp)=0 v(xfall.latchn)={vdd}

.control
set num_threads=1
let top = @vhigh[dc]
let levels = vector(3)
let gains = vector(3)
let k = 0
let x = 0
let gain_dc = 0
let gain_nyquist = 0
let middle = 0
let rise_large = 0
let fall_large = 0
let spread = vector(2)
let failed = 0
let balance = 0.7*top
let device_vds = 0
let device_vdsat = 0
let margins = vector(4)
let worst = 0
let missing = 0
let supply = 0
let trained = 0
let zero = 0
let tail_zero = vector(2)
let tail_one = vector(2)
let change = vector(2)
let dq_zero = 0

* BOOST AT CODE 7
destroy all
ac lin 1 100k 100k
let gain_dc = mag(v(outp)-v(outn))
destroy all
ac lin 1 800meg 800meg
let gain_nyquist = mag(v(outp)-v(outn))
let boost = 20*log10(gain_nyquist/gain_dc)
let dc_gain = 20*log10(gain_dc)
echo "boost_db = $&boost"
echo "dc_gain_db = $&dc_gain"

* LARGEST GAIN AT CODE 7
* The sweep starts at the dc point above, so the peak is read against the same reference. A peak
* at either end of the sweep is printed as it is.
destroy all
ac dec 200 100k 5g
let response = mag(v(outp)-v(outn))
let frequencies = real(frequency)
let largest = vecmax(response)
let peak_frequency = -1
let point = 0
while point < length(response)
  if response[point] = largest
    let peak_frequency = frequencies[point]
  end
  let point = point + 1
end
if peak_frequency lt 0
  echo "Error: the largest gain was not found in the sweep, so no peak is reported"
  quit 1
end
let peak_frequency_mhz = peak_frequency/1e6
let peak_boost = 20*log10(largest/response[0])
echo "peak_frequency_mhz = $&peak_frequency_mhz"
echo "peak_boost_db = $&peak_boost"

* SATURATION MARGIN OF THE PAIR AND TAILS
* Vref stays at the balanced level while the pad sits at VDDQ, at VDDQ + 0.3 V and at 0.55 V.
* A read of a device that the netlist does not hold keeps the old value, so every read starts
* from a marker and a marker left in place stops the run.
let levels[0] = top
let levels[1] = top + 0.3
let levels[2] = 0.55
alter vref dc = $&balance
while k < 3
  let x = levels[k]
  alter vin dc = $&x
  op
  let device_vds = 1e30
  let device_vdsat = 1e30
  let device_vds = @m.xctle.xinp.msky130_fd_pr__nfet_01v8[vds]
  let device_vdsat = @m.xctle.xinp.msky130_fd_pr__nfet_01v8[vdsat]
  let missing = missing + (device_vds gt 1e29) + (device_vdsat gt 1e29)
  let margins[0] = 1000*(device_vds - device_vdsat)
  let device_vds = 1e30
  let device_vdsat = 1e30
  let device_vds = @m.xctle.xinn.msky130_fd_pr__nfet_01v8[vds]
  let device_vdsat = @m.xctle.xinn.msky130_fd_pr__nfet_01v8[vdsat]
  let missing = missing + (device_vds gt 1e29) + (device_vdsat gt 1e29)
  let margins[1] = 1000*(device_vds - device_vdsat)
  let device_vds = 1e30
  let device_vdsat = 1e30
  let device_vds = @m.xctle.xtailp.msky130_fd_pr__nfet_01v8[vds]
  let device_vdsat = @m.xctle.xtailp.msky130_fd_pr__nfet_01v8[vdsat]
  let missing = missing + (device_vds gt 1e29) + (device_vdsat gt 1e29)
  let margins[2] = 1000*(device_vds - device_vdsat)
  let device_vds = 1e30
  let device_vdsat = 1e30
  let device_vds = @m.xctle.xtailn.msky130_fd_pr__nfet_01v8[vds]
  let device_vdsat = @m.xctle.xtailn.msky130_fd_pr__nfet_01v8[vdsat]
  let missing = missing + (device_vds gt 1e29) + (device_vdsat gt 1e29)
  let margins[3] = 1000*(device_vds - device_vdsat)
  if missing gt 0
    echo "Error: an operating-point vector of the pair or tails is missing, so no saturation margin is reported"
    quit 1
  end
  let worst = vecmin(margins)
  if k = 0
    echo "saturation_margin_high_mv = $&worst"
  end
  if k = 1
    echo "saturation_margin_overshoot_mv = $&worst"
  end
  if k = 2
    echo "saturation_margin_low_mv = $&worst"
  end
  let k = k + 1
end

* SUPPLY CURRENT AT THE BALANCED INPUT
* The supply covers the tails, the loads, both attenuators and the bias current.
alter vin dc = $&balance
op
let supply = 1e30
let supply = vequaliser#branch
if supply gt 1e29
  echo "Error: the equaliser supply current is missing, so no supply current is reported"
  quit 1
end
let supply = 1e6*(@iib[dc] - supply)
echo "supply_ua = $&supply"

* DQ DEVICE AND TAILS AT THE FAR PAD'S LEVELS
* Vref sits at the lane's trained level at each corner (1.35, 1.27 and 1.41 V at tt, ss and ff in
* CI's run of 5f7e475), picked by VDDQ, so a corner at 1.71 V takes the ss level. The far pad's zero
* is 0.4 x VDDQ, where the 40 ohm driver meets the 60 ohm termination.
let trained = 1.35
if top lt 1.75
  let trained = 1.27
end
if top gt 1.85
  let trained = 1.41
end
let zero = 0.4*top
alter vref dc = $&trained
alter vin dc = $&zero
op
let dq_zero = 1e30
let tail_zero[0] = 1e30
let tail_zero[1] = 1e30
let dq_zero = @m.xctle.xinp.msky130_fd_pr__nfet_01v8[id]
let tail_zero[0] = @m.xctle.xtailp.msky130_fd_pr__nfet_01v8[id]
let tail_zero[1] = @m.xctle.xtailn.msky130_fd_pr__nfet_01v8[id]
let missing = missing + (dq_zero gt 1e29) + (vecmax(tail_zero) gt 1e29)
alter vin dc = $&top
op
let tail_one[0] = 1e30
let tail_one[1] = 1e30
let tail_one[0] = @m.xctle.xtailp.msky130_fd_pr__nfet_01v8[id]
let tail_one[1] = @m.xctle.xtailn.msky130_fd_pr__nfet_01v8[id]
let missing = missing + (vecmax(tail_one) gt 1e29)
if missing gt 0
  echo "Error: an operating-point vector of the dq device or the tails is missing, so no current is reported"
  quit 1
end
let dq_zero = 1e6*dq_zero
let change = 100*abs(tail_one - tail_zero)/tail_zero
let worst = vecmax(change)
let tail_zero_dq = 1e6*tail_zero[0]
let tail_one_dq = 1e6*tail_one[0]
echo "dq_zero_ua = $&dq_zero"
echo "tail_zero_ua = $&tail_zero_dq"
echo "tail_one_ua = $&tail_one_dq"
echo "tail_change_pct = $&worst"
let k = 0

* GAIN OVER THE INPUT COMMON LEVEL
* Both gates move together, so each point is the gain of the pair at that level.
let levels[0] = 0.6
let levels[1] = 1.2
let levels[2] = top
while k < 3
  let x = levels[k]
  alter vref dc = $&x
  alter vin dc = $&x
  destroy all
  ac lin 1 100k 100k
  let gains[k] = mag(v(outp)-v(outn))
  let k = k + 1
end
let ratio_low = gains[0]/gains[1]
let ratio_high = gains[2]/gains[1]
echo "r5_gain_low_ratio = $&ratio_low"
echo "r5_gain_high_ratio = $&ratio_high"

* FIRST EDGE AFTER A RUN
* The same pattern runs at full swing between 0.6 V and VDDQ and then at 80 mVpp. The small
* run gives the equaliser's own linear spread, so the difference is the large-signal part. The
* attenuators halve the small run at the gates, and 40 mVpp there keeps it clear of the slicers'
* kickback at ff.
* Every crossing starts at -1 s, so a crossing that was not found cannot pass an old value on.
let k = 0
while k < 2
  reset
  let middle = (0.6+top)/2
  alter vref dc = $&middle
  alter vin dc = $&middle
  destroy all
  tran 2p 51n
  let differential = v(outp)-v(outn)
  let run_rise = -1
  let alternating_rise = -1
  let run_fall = -1
  let alternating_fall = -1
  meas tran run_rise trig v(inp) val=$&middle td=20.3n rise=1 targ differential val=0 td=20.3n rise=1
  meas tran alternating_rise trig v(inp) val=$&middle td=29.05n rise=1 targ differential val=0 td=29.05n rise=1
  meas tran run_fall trig v(inp) val=$&middle td=40.3n fall=1 targ differential val=0 td=40.3n fall=1
  meas tran alternating_fall trig v(inp) val=$&middle td=49.05n fall=1 targ differential val=0 td=49.05n fall=1
  let found = (run_rise gt -0.5) + (alternating_rise gt -0.5) + (run_fall gt -0.5) + (alternating_fall gt -0.5)
  if found lt 4
    echo "a crossing was not found, so no delay figure is reported for this run"
    let failed = 1
  end
  let rise = (run_rise-alternating_rise)*1e12
  let fall = (run_fall-alternating_fall)*1e12
  if failed = 0
    if k = 0
      let rise_large = rise
      let fall_large = fall
      let spread[0] = abs(rise)
      let spread[1] = abs(fall)
      let worst = vecmax(spread)
      echo "r5_rise_diff_ps = $&rise"
      echo "r5_fall_diff_ps = $&fall"
      echo "r5_delay_diff_ps = $&worst"
    else
      let spread[0] = abs(rise)
      let spread[1] = abs(fall)
      let worst = vecmax(spread)
      echo "r5_linear_diff_ps = $&worst"
      let spread[0] = abs(rise_large-rise)
      let spread[1] = abs(fall_large-fall)
      let excess = vecmax(spread)
      echo "r5_excess_ps = $&excess"
    end
  end
  alterparam swing = 0.04
  let k = k + 1
end
.endc

.end
