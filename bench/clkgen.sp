clock generator: non-overlap, early phases, latch strobe and edges into 2 pF lines

.param tclk=1907.35n

vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 0 2n 2n {tclk/2-2n} {tclk})
rclk clks clk 50
.include bench/clock_breaks.inc

* reset released after the first clock
vrst rsts 0 pwl(0 {vdd} {tclk} {vdd} {tclk+2n} 0)
rrst rsts rst 50

xdut clk rst p1 p1b p1e p1eb p2 p2b p2e p2eb lat vdd 0 clkgen

* phase lines as seen by both integrators and both cmfbs
cp1 p1 0 2p
cp1b p1b 0 2p
cp1e p1e 0 2p
cp1eb p1eb 0 2p
cp2 p2 0 2p
cp2b p2b 0 2p
cp2e p2e 0 2p
cp2eb p2eb 0 2p
clat lat 0 0.2p

.csparam vsup={vdd}

.save v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p2e) v(p2eb) v(lat) i(vdd)

.control
set num_threads=1
let tclk = 1907.35e-9
tran 0.1n 5.6u 0 1n

let half = vsup/2
let lo = 0.1*vsup
let hi = 0.9*vsup
let ta = 1.25*tclk
let tb = 1.75*tclk
let tc = 2.75*tclk
let okay = 1

foreach name p1_off p1b_off p1e_off p1eb_off p2_on p2b_on p2e_on p2eb_on lat_on p2_off p2b_off p2e_off p2eb_off p1_on p1b_on p1e_on p1eb_on lat_off
  let $name = -1
end
foreach line p1 p1b p1e p1eb p2 p2b p2e p2eb
  let tr_$line = -1
  let tf_$line = -1
end
let iavg = 1

* clk falls near 1.5 tclk: phase 1 off, phase 2 on, latch strobe up
meas tran p1_off when v(p1)=$&half fall=1 td=$&ta > /dev/null
meas tran p1b_off when v(p1b)=$&half rise=1 td=$&ta > /dev/null
meas tran p1e_off when v(p1e)=$&half fall=1 td=$&ta > /dev/null
meas tran p1eb_off when v(p1eb)=$&half rise=1 td=$&ta > /dev/null
meas tran p2_on when v(p2)=$&half rise=1 td=$&ta > /dev/null
meas tran p2b_on when v(p2b)=$&half fall=1 td=$&ta > /dev/null
meas tran p2e_on when v(p2e)=$&half rise=1 td=$&ta > /dev/null
meas tran p2eb_on when v(p2eb)=$&half fall=1 td=$&ta > /dev/null
meas tran lat_on when v(lat)=$&half rise=1 td=$&ta > /dev/null

* clk rises near 2 tclk: phase 2 off, phase 1 on, latch strobe down
meas tran p2_off when v(p2)=$&half fall=1 td=$&tb > /dev/null
meas tran p2b_off when v(p2b)=$&half rise=1 td=$&tb > /dev/null
meas tran p2e_off when v(p2e)=$&half fall=1 td=$&tb > /dev/null
meas tran p2eb_off when v(p2eb)=$&half rise=1 td=$&tb > /dev/null
meas tran p1_on when v(p1)=$&half rise=1 td=$&tb > /dev/null
meas tran p1b_on when v(p1b)=$&half fall=1 td=$&tb > /dev/null
meas tran p1e_on when v(p1e)=$&half rise=1 td=$&tb > /dev/null
meas tran p1eb_on when v(p1eb)=$&half fall=1 td=$&tb > /dev/null
meas tran lat_off when v(lat)=$&half fall=1 td=$&tb > /dev/null

* 10-90 edges, both directions
foreach line p1 p1b p1e p1eb p2 p2b p2e p2eb
  meas tran tr_$line trig v($line) val=$&lo rise=1 td=$&ta targ v($line) val=$&hi rise=1 td=$&ta > /dev/null
  meas tran tf_$line trig v($line) val=$&hi fall=1 td=$&ta targ v($line) val=$&lo fall=1 td=$&ta > /dev/null
end

meas tran iavg avg i(vdd) from=$&tb to=$&tc > /dev/null

* the strobe must stay low through the clk-low half of the reset clock
let latrst = -1
let tr0 = 0.55*tclk
let tr1 = 0.95*tclk
meas tran latrst max v(lat) from=$&tr0 to=$&tr1 > /dev/null
if latrst < 0
  let okay = 0
end

* a failed meas keeps the old value, so each starts from an impossible one
foreach name p1_off p1b_off p1e_off p1eb_off p2_on p2b_on p2e_on p2eb_on lat_on p2_off p2b_off p2e_off p2eb_off p1_on p1b_on p1e_on p1eb_on lat_off
  if $name < 0
    let okay = 0
  end
end
foreach line p1 p1b p1e p1eb p2 p2b p2e p2eb
  if tr_$line < 0
    let okay = 0
  end
  if tf_$line < 0
    let okay = 0
  end
end
if iavg > 0
  let okay = 0
end

if okay > 0
  let off1 = max(max(p1_off, p1b_off), max(p1e_off, p1eb_off))
  let on2 = min(min(p2_on, p2b_on), min(p2e_on, p2eb_on))
  let off2 = max(max(p2_off, p2b_off), max(p2e_off, p2eb_off))
  let on1 = min(min(p1_on, p1b_on), min(p1e_on, p1eb_on))
  let gap_ns = 1e9*min(on2 - off1, on1 - off2)
  let early1 = p1_off - p1e_off
  let early1b = p1b_off - p1eb_off
  let early2 = p2_off - p2e_off
  let early2b = p2b_off - p2eb_off
  let early_ns_min = 1e9*min(min(early1, early1b), min(early2, early2b))
  let early_ns_max = 1e9*max(max(early1, early1b), max(early2, early2b))
  let lat_after_p1_ns = 1e9*(lat_on - max(p1_off, p1b_off))
  let lat_before_p1_ns = 1e9*(min(p1_on, p1b_on) - lat_off)
  let skew1 = max(abs(p1_on - p1e_on), abs(p1b_on - p1eb_on))
  let skew2 = max(abs(p2_on - p2e_on), abs(p2b_on - p2eb_on))
  let rise_skew_ns = 1e9*max(skew1, skew2)
  let edge = 0
  foreach line p1 p1b p1e p1eb p2 p2b p2e p2eb
    let edge = max(edge, max(tr_$line, tf_$line))
  end
  let edge_ns = 1e9*edge
  let iavg_ua = -1e6*iavg
  let lat_reset_mv = 1e3*latrst
  echo "gap_ns = $&gap_ns"
  echo "lat_reset_mv = $&lat_reset_mv"
  echo "early_ns_min = $&early_ns_min"
  echo "early_ns_max = $&early_ns_max"
  echo "rise_skew_ns = $&rise_skew_ns"
  echo "lat_after_p1_ns = $&lat_after_p1_ns"
  echo "lat_before_p1_ns = $&lat_before_p1_ns"
  echo "edge_ns = $&edge_ns"
  echo "iavg_ua = $&iavg_ua"
end
.endc
.end
