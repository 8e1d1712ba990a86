first integrator step for D high after D high and after D low, from the same w1

.include netlist/int1.spice
.include netlist/int2.spice

.param tclk=1907.3486n
.param nreset=4
.param nclocks=4
.param vcm={vdd/2}
.param vin=60m
.param tlat=18n
.param dstart=0 d0=0 d1=1 d2=1 d3=1
.param tstop={(nreset+nclocks+0.5)*tclk}
.csparam tclk={tclk}
.csparam nreset={nreset}
.csparam nclocks={nclocks}
.csparam tstop={tstop}
.csparam vsup={vdd}

* supply and references, each through a source impedance with board decoupling
vdd vdds 0 {vdd}
rvdd vdds vdd 1
cvdd vdd 0 100n
vcm vcms 0 {vcm}
rvcm vcms vcmb 50
ccm vcmb 0 100n
vrefp vrefps 0 {vcm+vref/2}
rrefp vrefps vrefpb 50
crefp vrefpb 0 100n
vrefn vrefns 0 {vcm-vref/2}
rrefn vrefns vrefnb 50
crefn vrefnb 0 100n

* input through 1 kOhm per side
vinp vinps 0 {vcm+vin/2}
rinp vinps vinp 1k
vinn vinns 0 {vcm-vin/2}
rinn vinns vinn 1k

* decisions: dstart through RST, then dK in the P1 of clock K after RST. Each one
* moves 18 ns after the clock falls, after LAT (16 ns) and before P2 closes (24.6 ns).
.param tc0={(nreset-0.5)*tclk+tlat}
.param tc1={tc0+tclk} tc2={tc0+2*tclk} tc3={tc0+3*tclk}
vd ds 0 pwl(0 {dstart*vdd} {tc0} {dstart*vdd} {tc0+2n} {d0*vdd} {tc1} {d0*vdd}
+ {tc1+2n} {d1*vdd} {tc2} {d1*vdd} {tc2+2n} {d2*vdd} {tc3} {d2*vdd} {tc3+2n} {d3*vdd})
rd ds d 50
vdb dbs 0 pwl(0 {(1-dstart)*vdd} {tc0} {(1-dstart)*vdd} {tc0+2n} {(1-d0)*vdd}
+ {tc1} {(1-d0)*vdd} {tc1+2n} {(1-d1)*vdd} {tc2} {(1-d1)*vdd} {tc2+2n} {(1-d2)*vdd}
+ {tc3} {(1-d2)*vdd} {tc3+2n} {(1-d3)*vdd})
rdb dbs db 50

* clock and synchronous reset, 2 ns edges through 50 Ohm
vclk clks 0 pulse(0 {vdd} 0 2n 2n {tclk/2-2n} {tclk})
rclk clks clk 50
vrst rsts 0 pwl(0 {vdd} {nreset*tclk} {vdd} {nreset*tclk+2n} 0)
rrst rsts rst 50

.include bench/clock_breaks.inc

xbias vdd 0 vbp vbpc vbn vbnc vcmi bias
xclk clk rst p1 p1b p1e p1eb p2 p2b p2e p2eb lat vdd 0 clkgen
xint1 vinp vinn vrefpb vrefnb vcmb vcmi w1p w1n p1 p1b p1e p1eb p2 p2b p2e p2eb d db rst
+ vbp vbn vbnc vdd 0 int1

* the next stage samples w1 in P2
xint2 w1p w1n vrefpb vrefnb vcmb vcmi w2p w2n p1 p1b p1e p1eb p2 p2b p2e p2eb d db rst
+ vbp vbpc vbn vbnc vdd 0 int2
ccomp1 w2p 0 20f
ccomp2 w2n 0 20f

.save v(w1p) v(w1n) v(xint1.sp) v(xint1.sn) v(p2e)

.control
set num_threads=1
set failed = 0

* D high is 1. The step of clock 2 starts near w1 = +120 mV after D high (0111) and
* after D low (1011); that of clock 3 starts near -20 mV after D high (0110) and
* after D low (1100).
foreach code 0111 1011 0110 1100
  let c = $code
  let bit0 = floor(c/1000)
  let bit1 = floor(c/100) - 10*floor(c/1000)
  let bit2 = floor(c/10) - 10*floor(c/100)
  let bit3 = c - 10*floor(c/10)
  alterparam d0=$&bit0
  alterparam d1=$&bit1
  alterparam d2=$&bit2
  alterparam d3=$&bit3
  reset
  tran 1n $&tstop 0 5n

  * w1 where int2 samples it, 3 ns before P2E opens, with the summing node's
  * differential voltage, which w1 carries on top of CINT's
  let half = vsup/2
  let w1 = v(w1p) - v(w1n)
  let sum = v(xint1.sp) - v(xint1.sn)
  let previous = 0
  let clock = 0
  while clock < nclocks
    let tmid = (nreset + clock + 0.5)*tclk
    let p2e_fall = -1
    meas tran p2e_fall when v(p2e)=$&half fall=1 td=$&tmid > /dev/null
    if p2e_fall > tmid
      let tread = p2e_fall - 3n
      let w1_read = 10
      let sum_read = 10
      meas tran w1_read find w1 at=$&tread > /dev/null
      meas tran sum_read find sum at=$&tread > /dev/null
      * a failed meas keeps the 10 V preset, which no differential node reaches
      if (w1_read = 10) | (sum_read = 10)
        set failed = 1
      end
      let w1_mv = 1000*w1_read
      let step_mv = 1000*(w1_read - previous)
      let sum_mv = 1000*sum_read
      echo "D $code clock $&clock: w1 $&w1_mv mV, step $&step_mv mV, summing node $&sum_mv mV"
      set step_$code$&clock = "$&step_mv"
      set sum_$code$&clock = "$&sum_mv"
      let previous = w1_read
    else
      set failed = 1
    end
    let clock = clock + 1
  end
end

* steps named by the previous decision, then the current one; the split is the
* summing node after D low less after D high, both at clock 1
if $failed = 0
  let step_hh_mv = $step_01112
  let step_lh_mv = $step_10112
  let step_hl_mv = $step_01103
  let step_ll_mv = $step_11003
  let history_high_mv = step_lh_mv - step_hh_mv
  let history_low_mv = step_hl_mv - step_ll_mv
  let sum_split_mv = $sum_10111 - $sum_01111
  echo "step_hh_mv = $&step_hh_mv"
  echo "step_lh_mv = $&step_lh_mv"
  echo "step_hl_mv = $&step_hl_mv"
  echo "step_ll_mv = $&step_ll_mv"
  echo "history_high_mv = $&history_high_mv"
  echo "history_low_mv = $&history_low_mv"
  echo "sum_split_mv = $&sum_split_mv"
else
  echo "a P2E edge is missing: nothing reported"
end
.endc
.end
