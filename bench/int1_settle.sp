first integrator settling: one transfer from VCM to 0.6 V differential, then OUT's return in P1

.include netlist/int1.spice
.include netlist/int2.spice

.param tclk=1907.3486n
.param nreset=6
.param vcm={vdd/2}
.param vin=100m
* The P2 of the second building transfer is held for 5.5 clocks, and its value
* 10 us after it starts is the final one. The P1 after it is held to the end,
* which gives OUT's settled value in unity gain, and its start, the same as that
* of a P1 of normal length, is timed against that value.
.param tstep={(nreset+1.5)*tclk}
.param thold=10u
.param tfinal={tstep+thold}
.param tresume={tstep+5.25*tclk}
.param tp1={(nreset+7)*tclk}
.param tstop={tp1+thold}
.csparam tclk={tclk}
.csparam nreset={nreset}
.csparam tfinal={tfinal}
.csparam tp1={tp1}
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

* D held low, so every transfer adds x + 0.2 vref: w1 is 0.3 V, then 0.6 V
vd ds 0 0
rd ds d 50
vdb dbs 0 {vdd}
rdb dbs db 50

* clock, 2 ns edges through 50 Ohm; gated low inside a low half and held high
* inside the next high half
vclkp clkp 0 pulse(0 {vdd} 0 2n 2n {tclk/2-2n} {tclk})
vgate gate 0 pwl(0 1 {tstep+tclk/4} 1 {tstep+tclk/4+1n} 0 {tresume} 0 {tresume+1n} 1)
vhigh high 0 pwl(0 0 {tp1+tclk/4} 0 {tp1+tclk/4+1n} 1)
bclk clks 0 v = max(v(clkp)*v(gate), {vdd}*v(high))
rclk clks clk 50
.include bench/clock_breaks.inc
vrst rsts 0 pwl(0 {vdd} {nreset*tclk} {vdd} {nreset*tclk+2n} 0)
rrst rsts rst 50


xbias vdd 0 vbp vbpc vbn vbnc vcmi bias
xclk clk rst p1 p1b p1e p1eb p2 p2b p2e p2eb lat vdd 0 clkgen
xint1 vinp vinn vrefpb vrefnb vcmb vcmi w1p w1n p1 p1b p1e p1eb p2 p2b p2e p2eb d db rst
+ vbp vbn vbnc vdd 0 int1

* the next stage samples w1 in P2
xint2 w1p w1n vrefpb vrefnb vcmb vcmi w2p w2n p1 p1b p1e p1eb p2 p2b p2e p2eb d db rst
+ vbp vbpc vbn vbnc vdd 0 int2

.save v(w1p) v(w1n) v(p1) v(p1e) v(p2) v(p2e)

.control
set num_threads=1
* the transient fallback for the failed dc operating point stops on a nan at
* slow_cold with its default 100 ns steps; 1 ns steps over 20 us let the bias settle
optran 1 1 1 1n 20u 0
tran 1n $&tstop 0 5n

let half = vsup/2
let tp = nreset*tclk
let tq = (nreset + 1)*tclk
let tlast = tfinal - 20n
let rise_normal = -1
let fall_normal = -1
let rise_step = -1
let settled = -1
let final = 0

* the transfer before the held one has normal length
meas tran rise_normal when v(p2)=$&half rise=1 td=$&tp > /dev/null
meas tran fall_normal when v(p2e)=$&half fall=1 td=$&rise_normal > /dev/null
meas tran rise_step when v(p2)=$&half rise=1 td=$&tq > /dev/null
let w1 = v(w1p) - v(w1n)
meas tran final avg w1 from=$&tlast to=$&tfinal > /dev/null

* band of 0.1% around the circuit's own final value, last entry timed from P2
* rising; the error is cut off at tfinal so that the P1 after it is left out
let error = abs(w1 - final) * (time le tfinal)
wrdata settle.txt w1
let band = 1e-3*abs(final)
meas tran settled when error=$&band cross=last td=$&rise_step > /dev/null
echo "$&rise_step $&final $&settled" > settle_marks.txt

let okay = 1
if rise_normal < tp
  let okay = 0
end
if fall_normal < rise_normal
  let okay = 0
end
if rise_step < tq
  let okay = 0
end
if settled < rise_step
  let okay = 0
end
* a railed or dead integrator would settle trivially, so the step must be there
if abs(final - 0.6) > 0.06
  let okay = 0
end
echo "final differential output $&final V"

* P1: OUT returns from w1 to its unity-gain value, and a residue left when P1E
* opens is stored on CCDS; band of 0.1% of that step around the held value
let tp1a = tp1 - tclk/4
let tq1 = nreset*tclk
let tlast1 = tstop - 20n
let rise1_normal = -1
let fall1_normal = -1
let rise1_held = -1
let settled1 = -1
let held1 = 1
meas tran rise1_normal when v(p1)=$&half rise=1 td=$&tq1 > /dev/null
meas tran fall1_normal when v(p1e)=$&half fall=1 td=$&rise1_normal > /dev/null
meas tran rise1_held when v(p1)=$&half rise=1 td=$&tp1a > /dev/null
meas tran held1 avg w1 from=$&tlast1 to=$&tstop > /dev/null
let error1 = abs(w1 - held1)
let band1 = 1e-3*abs(final - held1)
meas tran settled1 when error1=$&band1 cross=last td=$&rise1_held > /dev/null
let okay1 = okay
if rise1_normal < tq1
  let okay1 = 0
end
if rise1_normal > rise_step
  let okay1 = 0
end
if fall1_normal < rise1_normal
  let okay1 = 0
end
if rise1_held < tp1a
  let okay1 = 0
end
if settled1 < rise1_held
  let okay1 = 0
end
if abs(final - held1 - 0.6) > 0.06
  let okay1 = 0
end
echo "held P1 differential output $&held1 V"

if okay > 0
  let settle_ns = 1e9*(settled - rise_step)
  let margin_ns = 1e9*(fall_normal - rise_normal) - settle_ns
  echo "settle_ns = $&settle_ns"
  echo "margin_ns = $&margin_ns"
end
if okay1 > 0
  let p1_settle_ns = 1e9*(settled1 - rise1_held)
  let p1_margin_ns = 1e9*(fall1_normal - rise1_normal) - p1_settle_ns
  echo "p1_settle_ns = $&p1_settle_ns"
  echo "p1_margin_ns = $&p1_margin_ns"
end
.endc
.end
