word pairing of the two demultiplexers over the phase of the reset release

.param period=1250p
.param release=3n

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* STROBE PAIR
vstrobe strobe_source vss pulse(0 {vdd} 970p 60p 60p {period/2-60p} {period})
vstrobeb strobeb_source vss pulse({vdd} 0 970p 60p 60p {period/2-60p} {period})
rstrobe strobe_source strobe 50
rstrobeb strobeb_source strobeb 50

* RESET
vrst rst_source vss pwl(0 {vdd} {release-30p} {vdd} {release+30p} 0)
rrst rst_source rst 50

* SLICER STAND-INS
* One PRBS7 stream, even bits on the rising strobe and odd bits on the falling strobe, each 150 ps
* after its edge.
veven even_source vss pwl(0 0 3.620n 0 3.680n {vdd} 4.870n {vdd} 4.930n 0 8.620n 0 8.680n {vdd}
+ 9.870n {vdd} 9.930n 0 11.120n 0 11.180n {vdd} 13.620n {vdd} 13.680n 0 16.120n 0 16.180n {vdd}
+ 19.870n {vdd} 19.930n 0 21.120n 0 21.180n {vdd} 22.370n {vdd} 22.430n 0 23.620n 0 23.680n {vdd}
+ 24.870n {vdd} 24.930n 0 27.370n 0 27.430n {vdd} 33.620n {vdd} 33.680n 0 34.870n 0 34.930n {vdd}
+ 36.120n {vdd} 36.180n 0)
vodd odd_source vss pwl(0 0 2.995n 0 3.055n {vdd} 5.495n {vdd} 5.555n 0 6.745n 0 6.805n {vdd}
+ 7.995n {vdd} 8.055n 0 10.495n 0 10.555n {vdd} 11.745n {vdd} 11.805n 0 12.995n 0 13.055n {vdd}
+ 16.745n {vdd} 16.805n 0 17.995n 0 18.055n {vdd} 21.745n {vdd} 21.805n 0 24.245n 0 24.305n {vdd}
+ 26.745n {vdd} 26.805n 0 29.245n 0 29.305n {vdd} 30.495n {vdd} 30.555n 0 31.745n 0 31.805n {vdd}
+ 32.995n {vdd} 33.055n 0 34.245n 0 34.305n {vdd} 35.495n {vdd} 35.555n 0 36.745n 0 36.805n {vdd})
reven even_source even_data 50
rodd odd_source odd_data 50

* DIVIDER AND DEMULTIPLEXERS
xdivider strobe strobeb rst ck2e ck2eb ck4e ck4eb ck2o ck2ob ck4o ck4ob wclk vdd vss strobe_divider
xeven even_data ck2e ck2eb ck4e ck4eb qe3 qe2 qe1 qe0 vdd vss demux4
xodd odd_data ck2o ck2ob ck4o ck4ob qo3 qo2 qo1 qo0 vdd vss demux4

* WIRE LOADS
cw_strobe strobe vss 6f $ 40 um
cw_strobeb strobeb vss 6f $ 40 um
cw_rst rst vss 15f $ 100 um
cw_even_data even_data vss 5f $ 30 um
cw_odd_data odd_data vss 5f $ 30 um
cw_ck2e ck2e vss 9f $ 60 um
cw_ck2eb ck2eb vss 9f $ 60 um
cw_ck4e ck4e vss 9f $ 60 um
cw_ck4eb ck4eb vss 9f $ 60 um
cw_ck2o ck2o vss 9f $ 60 um
cw_ck2ob ck2ob vss 9f $ 60 um
cw_ck4o ck4o vss 9f $ 60 um
cw_ck4ob ck4ob vss 9f $ 60 um
cw_qe0 qe0 vss 15f $ 100 um
cw_qe1 qe1 vss 15f $ 100 um
cw_qe2 qe2 vss 15f $ 100 um
cw_qe3 qe3 vss 15f $ 100 um
cw_qo0 qo0 vss 15f $ 100 um
cw_qo1 qo1 vss 15f $ 100 um
cw_qo2 qo2 vss 15f $ 100 um
cw_qo3 qo3 vss 15f $ 100 um
cw_wclk wclk vss 23f $ 150 um

* WORD REGISTER INPUTS
* Kit inverters stand for the register inputs of the FIFO, which is synthesised logic.
xload_qe0_n load_qe0 qe0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_qe0_p load_qe0 qe0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xload_qe1_n load_qe1 qe1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_qe1_p load_qe1 qe1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xload_qe2_n load_qe2 qe2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_qe2_p load_qe2 qe2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xload_qe3_n load_qe3 qe3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_qe3_p load_qe3 qe3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xload_qo0_n load_qo0 qo0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_qo0_p load_qo0 qo0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xload_qo1_n load_qo1 qo1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_qo1_p load_qo1 qo1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xload_qo2_n load_qo2 qo2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_qo2_p load_qo2 qo2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xload_qo3_n load_qo3 qo3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_qo3_p load_qo3 qo3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xload_wclk_n load_wclk wclk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clock tree input
xload_wclk_p load_wclk wclk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
compose sent values 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1
let errors = 0
let step = 0
while step lt 8
  let release = 3e-9 + step*1.25e-9/8
  alterparam release = $&release
  reset
  tran 20p 39.5n

  * WORDS AFTER THE RELEASE
  let half = v(vdd)[0]/2
  let start = release + 15e-9
  let bits = vector(32)*0 - 1
  let word = 0
  while word lt 4
    let count = word + 1
    let edge = -1
    meas tran edge when v(wclk)=$&half rise=$&count td=$&start > /dev/null
    let slot = 0
    foreach name qe0 qo0 qe1 qo1 qe2 qo2 qe3 qo3
      let level = -1
      if edge gt 0
        meas tran level find v($name) at=$&edge > /dev/null
      end
      let index = 8*word + slot
      if level ge 0
        let bits[index] = level gt half
      end
      let slot = slot + 1
    end
    let word = word + 1
  end

  * BEST EVEN OFFSET
  * An unread bit stays at -1 and counts as a mismatch at every offset.
  let best = 32
  let where = -1
  let offset = 0
  while offset le 32
    let last = offset + 31
    let window = sent[$&offset,$&last]
    let mismatches = mean(abs(bits - window))*32
    if mismatches lt best
      let best = mismatches
      let where = offset
    end
    let offset = offset + 2
  end
  let errors = errors + best
  echo step $&step rst release $&release s stream from sent bit $&where mismatched bits $&best
  let step = step + 1
end
echo pairing_errors = $&errors
.endc

.end
