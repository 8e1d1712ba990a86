whole modulator at 60 mV DC

.include netlist/papsd2.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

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

* each clock edge sets off a chain of logic flips, and psp103 has no newton
* limiting, so a long step across a flip can diverge to nan and stop the run.
* breakpoints every 1 ns for 42 ns after each clock edge keep those steps short.
vbreak brk 0 pwl(0n 0 1n 1 2n 0 3n 1 4n 0 5n 1 6n 0 7n 1 8n 0 9n 1 10n 0 11n 1 12n 0
+ 13n 1 14n 0 15n 1 16n 0 17n 1 18n 0 19n 1 20n 0 21n 1 22n 0 23n 1 24n 0 25n 1 26n 0
+ 27n 1 28n 0 29n 1 30n 0 31n 1 32n 0 33n 1 34n 0 35n 1 36n 0 37n 1 38n 0 39n 1 40n 0
+ 41n 1 42n 0 {tclk/2} 0) r=0
rbreak brk 0 1meg

* input through 1 kOhm per side
vinp vinps 0 {vcm+vin/2}
rinp vinps vinp 1k
vinn vinns 0 {vcm-vin/2}
rinn vinns vinn 1k

* clock and synchronous reset, 2 ns edges through 50 Ohm
vclk clks 0 pulse(0 {vdd} 0 2n 2n {tclk/2-2n} {tclk})
rclk clks clk 50
vrst rsts 0 pwl(0 {vdd} {tstart} {vdd} {tstart+2n} 0)
rrst rsts rst 50

xdut vinp vinn vrefpb vrefnb vcmb clk rst dout vdd 0 papsd2

* DOUT drives a kit buffer
xload dout dout_load vdd 0 sg13g2_buf_1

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
.endc
.end
