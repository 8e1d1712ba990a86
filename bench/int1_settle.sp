first integrator settling: one transfer from VCM to 0.6 V differential

.include netlist/int1.spice
.include netlist/int2.spice

.param tclk=1907.3486n
.param nreset=6
.param vcm={vdd/2}
.param vin=100m
* the clock after the two building transfers keeps its low half for 10 us
.param tstep={(nreset+1.5)*tclk}
.param thold=10u
.param tstop={tstep+thold}
.csparam tclk={tclk}
.csparam nreset={nreset}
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

* clock, 2 ns edges through 50 Ohm; the gate drops inside the last low half
vclkp clkp 0 pulse(0 {vdd} 0 2n 2n {tclk/2-2n} {tclk})
vgate gate 0 pwl(0 1 {tstep+tclk/4} 1 {tstep+tclk/4+1n} 0)
bclk clks 0 v = v(clkp)*v(gate)
rclk clks clk 50
.include bench/clock_breaks.inc
vrst rsts 0 pwl(0 {vdd} {nreset*tclk} {vdd} {nreset*tclk+2n} 0)
rrst rsts rst 50

* Each clock edge sets off a chain of logic flips in clkgen, and PSP103 has no
* Newton limiting, so a long step across a flip can diverge to NaN (it did at
* slow_cold). Breakpoints every 1 ns for 42 ns after each edge keep steps short.
vbreak brk 0 pwl(0n 0 1n 1 2n 0 3n 1 4n 0 5n 1 6n 0 7n 1 8n 0 9n 1 10n 0 11n 1 12n 0
+ 13n 1 14n 0 15n 1 16n 0 17n 1 18n 0 19n 1 20n 0 21n 1 22n 0 23n 1 24n 0 25n 1 26n 0
+ 27n 1 28n 0 29n 1 30n 0 31n 1 32n 0 33n 1 34n 0 35n 1 36n 0 37n 1 38n 0 39n 1 40n 0
+ 41n 1 42n 0 {tclk/2} 0) r=0
rbreak brk 0 1meg

xbias vdd 0 vbp vbpc vbn vbnc vcmi bias
xclk clk rst p1 p1b p1e p1eb p2 p2b p2e p2eb lat vdd 0 clkgen
xint1 vinp vinn vrefpb vrefnb vcmb vcmi w1p w1n p1 p1b p1e p1eb p2 p2b p2e p2eb d db rst
+ vbp vbpc vbn vbnc vdd 0 int1

* the next stage samples w1 in P2
xint2 w1p w1n vrefpb vrefnb vcmb vcmi w2p w2n p1 p1b p1e p1eb p2 p2b p2e p2eb d db rst
+ vbp vbpc vbn vbnc vdd 0 int2

.save v(w1p) v(w1n) v(p2) v(p2e)

.control
set num_threads=1
* the dc operating point fails at slow_cold and the transient fallback with its
* default 100 ns steps stops on a nan; 1 ns steps over 20 us let the bias settle
optran 1 1 1 1n 20u 0
tran 1n $&tstop 0 5n

let half = vsup/2
let tp = nreset*tclk
let tq = (nreset + 1)*tclk
let tlast = tstop - 20n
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
meas tran final avg w1 from=$&tlast to=$&tstop > /dev/null

* band of 0.1% around the circuit's own final value, last entry timed from P2 rising
let error = abs(w1 - final)
let band = 1e-3*abs(final)
meas tran settled when error=$&band cross=last td=$&rise_step > /dev/null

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
if okay > 0
  let settle_ns = 1e9*(settled - rise_step)
  let margin_ns = 1e9*(fall_normal - rise_normal) - settle_ns
  echo "settle_ns = $&settle_ns"
  echo "margin_ns = $&margin_ns"
end
.endc
.end
