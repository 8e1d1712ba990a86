second integrator: sign of the dac step and of the input transfer

.param tclk=1907.35n
.param w1=0.2

vdd vdd 0 {vdd}
vcms vcms 0 {vdd/2}
rcm vcms vcm 50
vrps vrps 0 {vdd/2+vref/2}
rrp vrps vrefp 50
vrns vrns 0 {vdd/2-vref/2}
rrn vrns vrefn 50

vclk clks 0 pulse(0 {vdd} 0 2n 2n {tclk/2-2n} {tclk})
rclk clks clk 50
.include bench/clock_breaks.inc

* reset for 8 clocks, then d = 1, 0, 1, 0 in the p1 of clocks 8 to 11
vrst rst 0 pwl(0 {vdd} {8*tclk} {vdd} {8*tclk+2n} 0)
vd ds 0 pwl(0 0 {7.75*tclk} 0 {7.75*tclk+2n} {vdd} {8.75*tclk} {vdd} {8.75*tclk+2n} 0
+ {9.75*tclk} 0 {9.75*tclk+2n} {vdd} {10.75*tclk} {vdd} {10.75*tclk+2n} 0)
vdb dbs 0 pwl(0 {vdd} {7.75*tclk} {vdd} {7.75*tclk+2n} 0 {8.75*tclk} 0 {8.75*tclk+2n} {vdd}
+ {9.75*tclk} {vdd} {9.75*tclk+2n} 0 {10.75*tclk} 0 {10.75*tclk+2n} {vdd})
rd ds d 50
rdb dbs db 50

* w1 steps to 0.2 V in the p1 of clock 9, so int2 samples it in that p2
vwp wps vcms pwl(0 0 {9.2*tclk} 0 {9.2*tclk+2n} {w1/2})
vwn wns vcms pwl(0 0 {9.2*tclk} 0 {9.2*tclk+2n} {-w1/2})
rwp wps w1p 1k
rwn wns w1n 1k

xbias vdd 0 vbp vbpc vbn vbnc vcmi bias
xclk clk rst p1 p1b p1e p1eb p2 p2b p2e p2eb lat vdd 0 clkgen
xint2 w1p w1n vrefp vrefn vcm vcmi w2p w2n p1 p1b p1e p1eb p2 p2b p2e p2eb d db rst
+ vbp vbpc vbn vbnc vdd 0 int2
.include netlist/int2.spice

* comparator as the next stage
xcomp w2p w2n lat q qb vdd 0 comp

.csparam vcmv={vdd/2}
.save v(w2p) v(w2n)

.control
set num_threads=1
* the transient fallback for the failed dc operating point stops on a nan at
* slow_cold with its default 100 ns steps
optran 1 1 1 1n 20u 0
let tclk = 1907.35e-9
let tstop = 11.8*tclk
tran 1n $&tstop 0 5n

* held output in p2 of clocks 7 to 11
let vd = v(w2p) - v(w2n)
let vc = (v(w2p) + v(w2n))/2
let k = 7
let okay = 1
let w = vector(5)
while k < 12
  let t = (k + 0.75)*tclk
  let wk = -10
  meas tran wk find vd at=$&t > /dev/null
  if wk < -5
    let okay = 0
  end
  let w[k-7] = wk
  let k = k + 1
end
let cmk = -10
meas tran cmk find vc at=$&t > /dev/null
if cmk < -5
  let okay = 0
end

if okay > 0
  let step8 = w[1] - w[0]
  let step9 = w[2] - w[1]
  let step10 = w[3] - w[2]
  let step11 = w[4] - w[3]
  let dac_step_v = step8
  let dac_step_avg_v = (step10 - step11)/2
  let in_gain = (step10 + step11)/(2*0.2)
  let cm_err_mv = 1e3*(cmk - vcmv)
  echo "dac_step_v = $&dac_step_v"
  echo "dac_step_avg_v = $&dac_step_avg_v"
  echo "in_gain = $&in_gain"
  echo "cm_err_mv = $&cm_err_mv"
end
.endc
.end
