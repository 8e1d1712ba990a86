comparator: offset, hysteresis, decision time and supply current

.param tclk=1907.35n
.param tch={tclk/2}
.param step=1m

vdd vdd 0 {vdd}
vddo vddo 0 {vdd}
vcm cm 0 {vdd/2}

* strobe as clkgen makes it, high in the second half of each clock
vlat lats 0 pulse(0 {vdd} {tch} 2n 2n {tch-2n} {tclk})
rlat lats lat 500
clat lat 0 0.2p

* differential input, half on each side: +-1 mV alternating for 8 clocks,
* then a ramp -40 to +40 mV over 200 clocks and back over the next 200
vdp inps cm pwl(0 0 {1.1*tclk} 0
+ {1.1*tclk+1n} {step/2} {2.1*tclk} {step/2} {2.1*tclk+1n} {-step/2} {3.1*tclk} {-step/2}
+ {3.1*tclk+1n} {step/2} {4.1*tclk} {step/2} {4.1*tclk+1n} {-step/2} {5.1*tclk} {-step/2}
+ {5.1*tclk+1n} {step/2} {6.1*tclk} {step/2} {6.1*tclk+1n} {-step/2} {7.1*tclk} {-step/2}
+ {7.1*tclk+1n} {step/2} {8.1*tclk} {step/2} {8.1*tclk+1n} {-step/2} {10*tclk} {-20m}
+ {210*tclk} 20m {410*tclk} -20m)
vdn inns cm pwl(0 0 {1.1*tclk} 0
+ {1.1*tclk+1n} {-step/2} {2.1*tclk} {-step/2} {2.1*tclk+1n} {step/2} {3.1*tclk} {step/2}
+ {3.1*tclk+1n} {-step/2} {4.1*tclk} {-step/2} {4.1*tclk+1n} {step/2} {5.1*tclk} {step/2}
+ {5.1*tclk+1n} {-step/2} {6.1*tclk} {-step/2} {6.1*tclk+1n} {step/2} {7.1*tclk} {step/2}
+ {7.1*tclk+1n} {-step/2} {8.1*tclk} {-step/2} {8.1*tclk+1n} {step/2} {10*tclk} {20m}
+ {210*tclk} -20m {410*tclk} 20m)
rinp inps inp 1k
rinn inns inn 1k

xdut inp inn lat q qb vdd 0 comp

* both dacs' switch gates and the dout pin buffer
cq q 0 0.3p
cqb qb 0 0.3p
xdout dout q vddo 0 sg13g2_buf_1
cdout dout 0 50f

.csparam vsup={vdd}
.save v(q) v(lat) v(inps) v(inns) i(vdd)

.control
set num_threads=1
let tclk = 1907.35e-9
let tstop = 411*tclk
tran 1n $&tstop 0 10n

let half = vsup/2
let vin = v(inps) - v(inns)
let okay = 1

* decisions at 4.5 and 5.5 tclk: q falls, then rises, for 1 mV
let t1 = 4.4*tclk
let t2 = 5.4*tclk
let t3 = 10*tclk
let t4 = 210*tclk
let tdr = -1
let tdf = -1
let vup = 1
let vdown = 1
let iavg = 1
meas tran tdr trig v(lat) val=$&half rise=1 td=$&t2 targ v(q) val=$&half rise=1 td=$&t2 > /dev/null
meas tran tdf trig v(lat) val=$&half rise=1 td=$&t1 targ v(q) val=$&half fall=1 td=$&t1 > /dev/null
meas tran iavg avg i(vdd) from=$&t1 to=$&t3 > /dev/null

* ramp up, then down: the input where q first changes, to within one
* clock of ramp (0.4 mV), rounded to 10 uV
meas tran vup find vin when v(q)=$&half rise=1 td=$&t3 > /dev/null
meas tran vdown find vin when v(q)=$&half fall=1 td=$&t4 > /dev/null

* a failed meas keeps the old value, so each starts from an impossible one
if tdr < 0
  let okay = 0
end
if tdf < 0
  let okay = 0
end
if iavg > 0
  let okay = 0
end
if vup > 0.5
  let okay = 0
end
if vdown > 0.5
  let okay = 0
end

if okay > 0
  let t_decide_ns = 1e9*max(tdr, tdf)
  let offset_mv = floor(1e5*(vup + vdown)/2 + 0.5)/100
  let hysteresis_mv = floor(1e5*(vup - vdown) + 0.5)/100
  let iavg_ua = -1e6*iavg
  echo "t_decide_ns = $&t_decide_ns"
  echo "offset_mv = $&offset_mv"
  echo "hysteresis_mv = $&hysteresis_mv"
  echo "iavg_ua = $&iavg_ua"
end
.endc
.end
