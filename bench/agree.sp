whole modulator at 60 mV DC, counted from RST, for the model comparison

.include netlist/papsd2.spice

.param tclk=1907.3486n
.param nreset=4 ncount=256
.param tstart={nreset*tclk}
.param tend={(nreset+ncount)*tclk}
.param vcm={vdd/2}
.param vin=60m
.csparam tend={tend}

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

* DOUT drives a kit buffer on its own supply
vload vddload 0 {vdd}
xload dout_load dout vddload 0 sg13g2_buf_1

* the comparator's SR latch has no reset, so the operating point starts it
* at DOUT low, the held decision that the model starts from
.ic v(dout)=0 v(xdut.db)={vdd}

.save v(dout) v(xdut.w2p) v(xdut.w2n) v(xdut.p1) v(xdut.lat)

.control
set num_threads=1
tran 2n $&tend 0 10n
let w2 = v(xdut.w2p) - v(xdut.w2n)
set wr_singlescale
set wr_vecnames
wrdata agree.txt v(dout) w2 v(xdut.p1) v(xdut.lat)
.endc
.end
