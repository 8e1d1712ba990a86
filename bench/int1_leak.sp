first integrator held at its w1 peak: plate voltages and charge lost from cint

.include netlist/int1.spice
.include netlist/int2.spice

.param tclk=1907.3486n
.param nreset=4
.param nhold=3
.param vcm={vdd/2}
.param vbuild=125m
.param vhold=-200m
.param tswitch={(nreset+1.75)*tclk}
.param tstop={(nreset+2+nhold)*tclk}
.csparam tclk={tclk}
.csparam nreset={nreset}
.csparam nhold={nhold}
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

* With D low every transfer adds x + 0.2 vref. Two samples at 125 mV build w1 to
* the 0.65 V peak, and -200 mV adds nothing while w1 is held. The input steps in
* the P2 of the second building clock, while the input plates sit at VCM.
vinp vinps 0 pwl(0 {vcm+vbuild/2} {tswitch} {vcm+vbuild/2} {tswitch+2n} {vcm+vhold/2})
rinp vinps vinp 1k
vinn vinns 0 pwl(0 {vcm-vbuild/2} {tswitch} {vcm-vbuild/2} {tswitch+2n} {vcm-vhold/2})
rinn vinns vinn 1k
vd ds 0 0
rd ds d 50
vdb dbs 0 {vdd}
rdb dbs db 50

* clock, 2 ns edges through 50 Ohm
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

.save v(vdd) v(w1p) v(w1n) v(p1) v(p1e) v(p2) v(p2e) v(vinp) v(vinn) v(vcmb) v(vcmi)
.save v(xint1.xsw.ap) v(xint1.xsw.an) v(xint1.sp) v(xint1.sn) v(xint1.xp) v(xint1.xn)
.save v(xint1.xsw.ip) v(xint1.xsw.in) v(xint1.xsw.jp) v(xint1.xsw.jn)

.control
set num_threads=1
tran 1n $&tstop 0 5n

let half = vsup/2
let thold = (nreset + 2)*tclk
let supply = mean(v(vdd))

* Every plate that follows w1 or floats, read while P1 or P2 is high. The
* reference plates are left out, since they are driven to VREFP or VREFN, half of
* vref from VCM, in both phases. In the non-overlap gaps OUT is left open by
* OTA1, so its kicks there are printed apart.
let lowest = 10
let highest = -10
let gap_lowest = 10
let gap_highest = -10
let inphase = (v(p1) gt half) + (v(p2) gt half)
foreach node w1p w1n xint1.xsw.ap xint1.xsw.an xint1.sp xint1.sn xint1.xp xint1.xn xint1.xsw.ip xint1.xsw.in xint1.xsw.jp xint1.xsw.jn
  let node_min = -10
  let node_max = 10
  let all_min = -10
  let all_max = 10
  let phased = v($node) + 10 * (1 - inphase)
  meas tran node_min min phased from=$&thold to=$&tstop > /dev/null
  let phased = v($node) - 10 * (1 - inphase)
  meas tran node_max max phased from=$&thold to=$&tstop > /dev/null
  meas tran all_min min v($node) from=$&thold to=$&tstop > /dev/null
  meas tran all_max max v($node) from=$&thold to=$&tstop > /dev/null
  echo "$node: $&node_min to $&node_max V in p1 and p2, $&all_min to $&all_max V with the gaps"
  if node_min < lowest
    let lowest = node_min
  end
  if node_max > highest
    let highest = node_max
  end
  if all_min < gap_lowest
    let gap_lowest = all_min
  end
  if all_max > gap_highest
    let gap_highest = all_max
  end
end

* charge across cint, differential, referred to the input through cint/cs = 1
let cint = (v(xint1.xsw.ip) - v(xint1.xsw.jp)) - (v(xint1.xsw.in) - v(xint1.xsw.jn))
let w1 = v(w1p) - v(w1n)
let cint_over_cs = 1
let okay = 1
let worst = 0
let k = 0
while k < nhold
  let tclock = thold + (k - 0.25)*tclk
  let p1_rise = -1
  let p1_fall = -1
  let p1e_fall = -1
  let p2e_fall = -1
  let p2e_rise = -1
  let w1_held = 0
  meas tran p2e_fall when v(p2e)=$&half fall=1 td=$&tclock > /dev/null
  meas tran p1_rise when v(p1)=$&half rise=1 td=$&p2e_fall > /dev/null
  meas tran p1_fall when v(p1)=$&half fall=1 td=$&p1_rise > /dev/null
  meas tran p1e_fall when v(p1e)=$&half fall=1 td=$&p1_rise > /dev/null
  meas tran p2e_rise when v(p2e)=$&half rise=1 td=$&p1_fall > /dev/null
  if p2e_fall < tclock
    let okay = 0
  end
  if p1_rise < p2e_fall
    let okay = 0
  end
  if p1_fall < p1_rise
    let okay = 0
  end
  if p2e_rise < p1_fall
    let okay = 0
  end
  if p1e_fall < p1_rise
    let okay = 0
  end
  if okay > 0
    * OUT and X take about 0.35 us to return in P1, and the drawn plates couple to them
    * unequally meanwhile; that charge comes back when they do, so the drift is read after
    let t_start = p1_rise + 400n
    * the summing switches open on P1E and kick X, which the drawn plates also see
    let t_end = p1e_fall - 2n
    let cint_start = 0
    let cint_end = 1
    meas tran cint_start find cint at=$&t_start > /dev/null
    meas tran cint_end find cint at=$&t_end > /dev/null
    let t_transfer = p2e_fall - 5n
    meas tran w1_held find w1 at=$&t_transfer > /dev/null
    * the drift read in P1 is scaled to the whole time that cint floats
    let scale = (p2e_rise - p2e_fall) / (t_end - t_start)
    let loss = 1000 * cint_over_cs * scale * (abs(cint_start) - abs(cint_end))
    echo "hold clock $&k: w1 $&w1_held V, cint $&cint_start V, loss $&loss mV"
    * w1 must start the hold at its peak; a leaky cint may lose it afterwards
    if k = 0
      if abs(w1_held - 0.65) > 0.05
        let okay = 0
      end
    end
    if abs(loss) > abs(worst)
      let worst = loss
    end
  end
  let k = k + 1
end

echo "supply $&supply V"
echo "plates including the non-overlap gaps: $&gap_lowest to $&gap_highest V"
if okay > 0
  let headroom = supply - highest
  echo "plate_min_v = $&lowest"
  echo "plate_max_v = $&highest"
  echo "plate_headroom_v = $&headroom"
  echo "cint_loss_mv = $&worst"
else
  echo "w1 did not start the hold at its peak, or a phase edge is missing: nothing reported"
end
.endc
.end
