first integrator residual offset after CDS: zero input, DAC alternating

.include netlist/int1.spice

.param tclk=1907.3486n
.param nreset=2
.param npairs=4
.param vcm={vdd/2}
.csparam tclk={tclk}
.csparam nreset={nreset}
.csparam npairs={npairs}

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

* both inputs at VCM through 1 kOhm
rinp vcmb vinp 1k
rinn vcmb vinn 1k

* clock, 2 ns edges through 50 Ohm; RST falls with a rising edge
vclk clks 0 pulse(0 {vdd} 0 2n 2n {tclk/2-2n} {tclk})
rclk clks clk 50

.include bench/clock_breaks.inc

vrst rsts 0 pwl(0 {vdd} {nreset*tclk} {vdd} {nreset*tclk+2n} 0)
rrst rsts rst 50

* D toggles early in every P2, where the latch strobe would move it
vd ds 0 pulse(0 {vdd} {tclk/2+25n} 2n 2n {tclk-2n} {2*tclk})
rd ds d 50
vdb dbs 0 pulse({vdd} 0 {tclk/2+25n} 2n 2n {tclk-2n} {2*tclk})
rdb dbs db 50

xbias vdd 0 vbp vbpc vbn vbnc vcmi bias
xclk clk rst p1 p1b p1e p1eb p2 p2b p2e p2eb lat vdd 0 clkgen
xint1 vinp vinn vrefpb vrefnb vcmb vcmi w1p w1n p1 p1b p1e p1eb p2 p2b p2e p2eb d db rst
+ vbp vbn vbnc vdd 0 int1

* int2 sampling capacitor as the load: w1 plate on P2, summing plate to vcmi on P2E
xl2np w1p p2 a2p 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xl2pp w1p p2b a2p vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1
xl2nn w1n p2 a2n 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xl2pn w1n p2b a2n vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1
xl2cp1 s2p a2p cap_cmim w=25.765u l=25.765u m=1
xl2cp2 s2p a2p cap_cmim w=25.765u l=25.765u m=1
xl2cn1 s2n a2n cap_cmim w=25.765u l=25.765u m=1
xl2cn2 s2n a2n cap_cmim w=25.765u l=25.765u m=1
xl2sp s2p p2e vcmi 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xl2sn s2n p2e vcmi 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xl2vp a2p p1 vcmb 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xl2vn a2n p1 vcmb 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xl2tp s2p p1 vcmi 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xl2tn s2n p1 vcmi 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1

.save v(w1p) v(w1n)

.control
set num_threads=1
* where the dc operating point fails, ngspice falls back to a transient one;
* its default 100 ns steps reach the same nan, and 20 us lets the bias settle
optran 1 1 1 1n 20u 0
let tend = (nreset + 2*npairs + 1)*tclk
tran 2n $&tend 0 10n

* w1 as int2 sees it, 40 ns before the end of P2
let w1 = v(w1p) - v(w1n)
let t0 = (nreset + 1)*tclk - 40n
let t1 = (nreset + 2)*tclk - 40n
let tn = (nreset + 2*npairs + 1)*tclk - 40n
let first = 10
let second = 10
let last = 10
meas tran first find w1 at=$&t0 > /dev/null
meas tran second find w1 at=$&t1 > /dev/null
meas tran last find w1 at=$&tn > /dev/null

let okay = 1
if abs(first) > 1
  let okay = 0
end
if abs(second) > 1
  let okay = 0
end
if abs(last) > 1
  let okay = 0
end
* the DAC step must show, or a dead integrator would read as zero offset
if abs(abs(second - first) - 0.2) > 0.04
  let okay = 0
end
if okay > 0
  let offset_mv = 1e3*(last - first)/(2*npairs)
  echo "offset_mv = $&offset_mv"
end
.endc
.end
