settling of both integrators, for the model: int2's first transfer held in P1, then int1's step held in P2

.include netlist/int1.spice
.include netlist/int2.spice

.param tclk=1907.3486n
.param nreset=6
.param nhold=5
.param vcm={vdd/2}
.param vin=100m
* the first clock after RST keeps its high half for nhold more clocks, then the
* clock after the two building transfers keeps its low half for 10 us, as in int1_settle
.param thigh={(nreset+0.25)*tclk}
.param tresume={thigh+nhold*tclk}
.param tstep={(nreset+nhold+1.5)*tclk}
.param thold=10u
.param tstop={tstep+thold}
.csparam tclk={tclk}
.csparam nreset={nreset}
.csparam nhold={nhold}
.csparam tresume={tresume}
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

* D held low: int2's first transfer adds 0.25 V, and every int1 transfer adds
* x + 0.2 vref, so w1 is 0.3 V, then 0.6 V
vd ds 0 0
rd ds d 50
vdb dbs 0 {vdd}
rdb dbs db 50

* clock, 2 ns edges through 50 Ohm; held high across the P1 hold, which ends a
* whole number of clocks later, and gated low inside the last low half
vclkp clkp 0 pulse(0 {vdd} 0 2n 2n {tclk/2-2n} {tclk})
vhigh high 0 pwl(0 0 {thigh} 0 {thigh+1n} 1 {tresume} 1 {tresume+1n} 0)
vgate gate 0 pwl(0 1 {tstep+tclk/4} 1 {tstep+tclk/4+1n} 0)
bclk clks 0 v = max(v(clkp)*v(gate), {vdd}*v(high))
rclk clks clk 50
.include bench/clock_breaks.inc
vrst rsts 0 pwl(0 {vdd} {nreset*tclk} {vdd} {nreset*tclk+2n} 0)
rrst rsts rst 50

xbias vdd 0 vbp vbpc vbn vbnc vcmi bias
xclk clk rst p1 p1b p1e p1eb p2 p2b p2e p2eb lat vdd 0 clkgen
xint1 vinp vinn vrefpb vrefnb vcmb vcmi w1p w1n p1 p1b p1e p1eb p2 p2b p2e p2eb d db rst
+ vbp vbn vbnc vdd 0 int1

* int2 samples w1 in P2 and drives the comparator's input
xint2 w1p w1n vrefpb vrefnb vcmb vcmi w2p w2n p1 p1b p1e p1eb p2 p2b p2e p2eb d db rst
+ vbp vbpc vbn vbnc vdd 0 int2
ccomp1 w2p 0 20f
ccomp2 w2n 0 20f

.save v(w1p) v(w1n) v(w2p) v(w2n) v(p1) v(p1e) v(p2) v(p2e)

.control
set num_threads=1
* the transient fallback for the failed dc operating point stops on a nan at
* slow_cold with its default 100 ns steps; 1 ns steps over 20 us let the bias settle
optran 1 1 1 1n 20u 0
tran 1n $&tstop 0 5n

let half = vsup/2
let w1 = v(w1p) - v(w1n)
let w2 = v(w2p) - v(w2n)
let okay = 1

* int2: a P1 of normal length during RST, then the held one; its transfer
* ends when P1E opens the summing-node switches
let tp1 = (nreset - 1)*tclk
let tq1 = nreset*tclk
let rise1_normal = -1
let fall1_normal = -1
let rise1_step = -1
let final2 = 0
let start2 = 1
let end2 = 1
meas tran rise1_normal when v(p1)=$&half rise=1 td=$&tp1 > /dev/null
meas tran fall1_normal when v(p1e)=$&half fall=1 td=$&rise1_normal > /dev/null
meas tran rise1_step when v(p1)=$&half rise=1 td=$&tq1 > /dev/null
* the held output drifts slowly, so its settled value at the phase end is the
* line through two averages late in the hold, one 5 us before the other
let tlast2 = tresume - 20n
let tearly2 = tresume - 5u
let tearly2a = tearly2 - 20n
let early2 = 0
meas tran final2 avg w2 from=$&tlast2 to=$&tresume > /dev/null
meas tran early2 avg w2 from=$&tearly2a to=$&tearly2 > /dev/null
meas tran start2 find w2 at=$&rise1_step > /dev/null
let tend2 = rise1_step + fall1_normal - rise1_normal
meas tran end2 find w2 at=$&tend2 > /dev/null
if rise1_normal < tp1
  let okay = 0
end
if fall1_normal < rise1_normal
  let okay = 0
end
if rise1_step < tq1
  let okay = 0
end
if tend2 > tresume - 100n
  let okay = 0
end
if abs(final2 - 0.25) > 0.025
  let okay = 0
end
echo "int2: from $&start2 V to $&final2 V, $&end2 V when P1E opens"

* int1 after the hold, as in int1_settle: its transfer ends when P2E opens
let tp = tresume
let tq = tresume + tclk
let rise_normal = -1
let fall_normal = -1
let rise_step = -1
let settled = -1
let final = 0
let start1 = 1
let end1 = 1
meas tran rise_normal when v(p2)=$&half rise=1 td=$&tp > /dev/null
meas tran fall_normal when v(p2e)=$&half fall=1 td=$&rise_normal > /dev/null
meas tran rise_step when v(p2)=$&half rise=1 td=$&tq > /dev/null
let tlast = tstop - 20n
let tearly = tstop - 5u
let tearlya = tearly - 20n
let early1 = 0
meas tran final avg w1 from=$&tlast to=$&tstop > /dev/null
meas tran early1 avg w1 from=$&tearlya to=$&tearly > /dev/null
meas tran start1 find w1 at=$&rise_step > /dev/null
let tend1 = rise_step + fall_normal - rise_normal
meas tran end1 find w1 at=$&tend1 > /dev/null
let error = abs(w1 - final)
let band = 1e-3*abs(final)
meas tran settled when error=$&band cross=last td=$&rise_step > /dev/null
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
if abs(final - 0.6) > 0.06
  let okay = 0
end
echo "int1: from $&start1 V to $&final V, $&end1 V when P2E opens"

* The model starts int1's transfer from 0 V and int2's from its held output.
* The error is taken as a magnitude, since the model has no overshoot.
if okay > 0
  let drift1 = (final - early1)/5u
  let drift2 = (final2 - early2)/5u
  let settled1 = final + drift1*(tend1 - tstop + 10n)
  let settled2 = final2 + drift2*(tend2 - tresume + 10n)
  echo "drift of the held outputs: int1 $&drift1 V/s, int2 $&drift2 V/s"
  let int1_settle_err = abs(end1 - settled1)/abs(settled1)
  let int2_settle_err = abs(end2 - settled2)/abs(settled2 - start2)
  let settle_ns = 1e9*(settled - rise_step)
  echo "int1_settle_err = $&int1_settle_err"
  echo "int2_settle_err = $&int2_settle_err"
  echo "settle_ns = $&settle_ns"
else
  echo "a phase edge is missing or a step is not there: nothing reported"
end
.endc
.end
