slicer: input-referred offset of one strongarm sample by a trim search

.param common={vdd-0.37}

* SUPPLY AND CLOCK
* Clock high evaluates. The search reads the second decision, so the first one sets up the
* reset state that every later decision in normal operation starts from.
vdd vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 200p 60p 60p 565p 1250p)
rclock clock_source clock 50
cw_clock clock 0 5f $ ~30 um

* INPUTS
* The common level is that of the equaliser output at the typical corner. The trim is split
* evenly between the two inputs.
vcommon common 0 {common}
vtrimp inp_source common dc 0
vtrimn common inn_source dc 0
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
.endc

.end
