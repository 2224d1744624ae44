slicer: strongarm offset by a trim search and clk-to-q at the equaliser output level

.include $ROOT/circuits/bias.spice
.param balance={0.7*vddq}
.param kick=0

* SUPPLY AND CLOCK
* Clock high evaluates. The search reads the second decision, so the first one sets up the
* reset state that every later decision in normal operation starts from.
vdd vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 200p 60p 60p 565p 1250p)
rclock clock_source clock 50
cw_clock clock 0 5f $ ~30 um

* EQUALISER AT THE BALANCED INPUT
* Only its output common level is used. The control section copies it into vcommon, so the
* slicer sits where the lane's equaliser holds it at this corner.
iib vdd ibias {ctle_bias}
vbalance balance_source 0 {balance}
rpad balance_source pad 50
rvref balance_source vref 50
cw_pad pad 0 9f $ ~60 um
cw_vref vref 0 15f $ ~100 um
xequaliser pad vref vdd vdd vdd ibias level_p level_n vdd 0 ctle
cw_level_p level_p 0 6f $ ~40 um
cw_level_n level_n 0 6f $ ~40 um

* INPUTS
* The trim is split evenly between the two inputs. The step sources stay at zero during the
* search and then carry the input across the threshold between two decisions.
vcommon common 0 dc 0
vtrimp trim_p common dc 0
vtrimn common trim_n dc 0
vstepp inp_source trim_p pulse(0 {kick/2} 1.1n 60p 60p 10n 20n)
vstepn trim_n inn_source pulse(0 {kick/2} 1.1n 60p 60p 10n 20n)
rinp inp_source inp 50
rinn inn_source inn 50
cw_inp inp 0 6f $ ~40 um
cw_inn inn 0 6f $ ~40 um

* SLICER AND DEMULTIPLEXER LOAD
* The demultiplexer clocks are held, so its input gates stay open as a static load on q.
xslicer inp inn clock q qb vdd 0 strongarm
cw_q q 0 5f $ ~30 um
cw_qb qb 0 5f $ ~30 um
xdemux q 0 vdd 0 vdd word3 word2 word1 word0 vdd 0 demux4

.control
set num_threads=1
let low = -0.08
let high = 0.08
let middle = 0
let half = 0
let decision = 0
let undecided = 0
let supply = @vdd[dc]
let step = 0
let level = 0
let found = 0
let delay = 0

* COMMON LEVEL FROM THE EQUALISER
op
let level = (v(level_p)+v(level_n))/2
alter vcommon dc = $&level
echo "common_level_v = $&level"

* BINARY SEARCH
* Every trial is a new transient from its own operating point, and the mismatch sample stays
* the same because nothing is parsed again. Twelve halvings of 160 mV leave 0.04 mV, which the
* latch still resolves within the evaluation phase.
while step < 12
  let middle = (low+high)/2
  let half = middle/2
  alter vtrimp dc = $&half
  alter vtrimn dc = $&half
  destroy all
  tran 5p 2n
  let decision = v(q)[length(v(q))-1] - v(qb)[length(v(qb))-1]
  if abs(decision) lt supply/2
    let undecided = undecided + 1
  end
  if decision gt 0
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end

if undecided = 0
  let offset = 1000*(low+high)/2
  echo "offset_mv = $&offset"
else
  echo "slicer left $&undecided decisions unresolved, so no offset is reported"
end

* CLOCK TO Q WITH 5 MV OVER THE OFFSET
* The first decision sees 15 mV below the offset, so q starts low and the second decision has to
* flip it from a full reset.
alterparam kick = 0.02
reset
let middle = (low+high)/2 - 0.015
let half = middle/2
alter vcommon dc = $&level
alter vtrimp dc = $&half
alter vtrimn dc = $&half
destroy all
tran 1p 2.5n
let found = 0
let clock_edge = -1
let q_edge = -1
meas tran clock_edge when v(clock)=$&supply/2 rise=2
meas tran q_edge when v(q)=$&supply/2 rise=1 td=1.4n
let found = (clock_edge gt 0) + (q_edge gt 0)
if found = 2
  let delay = (q_edge-clock_edge)*1e12
  echo "clk_to_q_ps = $&delay"
else
  echo "q did not rise after the second clock edge, so no clk-to-q is reported"
end
.endc

.end
