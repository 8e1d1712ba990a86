whole modulator at 60 mV DC

.include netlist/papsd2.spice

.param tclk=1907.3486n
.param nreset=4 nwarm=16 ncount=256
.param tstart={nreset*tclk}
.param tcount={(nreset+nwarm)*tclk}
.param tend={(nreset+nwarm+ncount)*tclk}
.param vcm={vdd/2}
.param vin=60m
.csparam tclk={tclk}
.csparam tcount={tcount}
.csparam tend={tend}
.csparam ncount={ncount}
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

* clock and synchronous reset, 2 ns edges through 50 Ohm
.include bench/clock_breaks.inc
vclk clks 0 pulse(0 {vdd} 0 2n 2n {tclk/2-2n} {tclk})
rclk clks clk 50
vrst rsts 0 pwl(0 {vdd} {tstart} {vdd} {tstart+2n} 0)
rrst rsts rst 50

xdut vinp vinn vrefpb vrefnb vcmb clk rst dout vdd 0 papsd2

* DOUT drives a kit buffer on its own supply, outside the measured power
vload vddload 0 {vdd}
xload dout_load dout vddload 0 sg13g2_buf_1

.save v(dout) v(vdds) v(vrefps) v(vrefns) v(vcms) i(vdd) i(vrefp) i(vrefn) i(vcm) v(xdut.w1p) v(xdut.w1n) v(xdut.w2p) v(xdut.w2n)

.control
set num_threads=1
tran 2n $&tend 0 10n
* count in the middle of each P1, when DOUT is settled
let first = tcount + tclk/4
echo "$&first $&tclk $&ncount" > window.txt
wrdata dout.txt v(dout)
meas tran ivdd avg i(vdd) from=$&tcount to=$&tend
meas tran irefp avg i(vrefp) from=$&tcount to=$&tend
meas tran irefn avg i(vrefn) from=$&tcount to=$&tend
meas tran icm avg i(vcm) from=$&tcount to=$&tend
* supply power plus what the bench's reference and common-mode sources deliver
let vsupply = v(vdds)[0]
let pvdd = -ivdd*vsupply
let pref = abs(irefp*v(vrefps)[0]) + abs(irefn*v(vrefns)[0]) + abs(icm*v(vcms)[0])
let power = (pvdd + pref)*1e6
echo "power_uw = $&power"

* worst DOUT levels at the counting instants
let lowest_high = 2*vsup
let highest_low = -1
let sample = 0
let k = 0
while k < ncount
  let tsample = first + k*tclk
  let sample = -1
  meas tran sample find v(dout) at=$&tsample > /dev/null
  if sample < 0
    let lowest_high = -1
    let highest_low = 2*vsup
    break
  end
  if sample > vsup/2
    let lowest_high = min(lowest_high, sample)
  else
    let highest_low = max(highest_low, sample)
  end
  let k = k + 1
end
if highest_low >= 0
  if highest_low <= vsup
    let dout_low_pct = 100*highest_low/vsup
    echo "dout_low_pct = $&dout_low_pct"
  end
end
if lowest_high <= vsup*1.5
  if lowest_high >= 0
    let dout_high_pct = 100*lowest_high/vsup
    echo "dout_high_pct = $&dout_high_pct"
  end
end
.endc
.end
