bias start-up after supply ramps and a dip, against a forced on-state

* five copies of the cell, each on its own supply
* forced: supply up from the start, core current injected for 20 us then removed
vsf vddf 0 {vdd}
xf vddf 0 vbpf vbpcf vbnf vbncf vcmif bias
iforce 0 xf.ng pwl(0 2u 20u 2u 21u 0)

* ramps of 10 us, 1 ms and 10 ms, all starting at 10 us
vs1 vdd1 0 pwl(0 0 10u 0 20u {vdd})
x1 vdd1 0 vbp1 vbpc1 vbn1 vbnc1 vcmi1 bias
vs2 vdd2 0 pwl(0 0 10u 0 1.01m {vdd})
x2 vdd2 0 vbp2 vbpc2 vbn2 vbnc2 vcmi2 bias
vs3 vdd3 0 pwl(0 0 10u 0 10.01m {vdd})
x3 vdd3 0 vbp3 vbpc3 vbn3 vbnc3 vcmi3 bias

* dip to 0.5 v, back at full supply at 140 us
vs4 vdd4 0 pwl(0 {vdd} 100u {vdd} 110u 0.5 130u 0.5 140u {vdd})
x4 vdd4 0 vbp4 vbpc4 vbn4 vbnc4 vcmi4 bias

* reference current: one sink unit on each vbn, drain at 0.6 v
vpf df 0 0.6
xmf df vbnf 0 0 sg13_lv_nmos w=8u l=2u ng=1 m=1
vp1 d1 0 0.6
xm1 d1 vbn1 0 0 sg13_lv_nmos w=8u l=2u ng=1 m=1
vp2 d2 0 0.6
xm2 d2 vbn2 0 0 sg13_lv_nmos w=8u l=2u ng=1 m=1
vp3 d3 0 0.6
xm3 d3 vbn3 0 0 sg13_lv_nmos w=8u l=2u ng=1 m=1
vp4 d4 0 0.6
xm4 d4 vbn4 0 0 sg13_lv_nmos w=8u l=2u ng=1 m=1

* ota-like loads on the bias lines
cl1 vbp1 vdd1 2p
cl2 vbp2 vdd2 2p
cl3 vbp3 vdd3 2p
cl4 vbp4 vdd4 2p
clf vbpf vddf 2p
cn1 vbn1 0 2p
cn2 vbn2 0 2p
cn3 vbn3 0 2p
cn4 vbn4 0 2p
cnf vbnf 0 2p

.save i(vpf) i(vp1) i(vp2) i(vp3) i(vp4)
.control
set num_threads=1
tran 1u 10.21m 0 5u

* the forced copy sets the target
let iforced = abs(i(vpf))
let iref = iforced[length(iforced) - 1]
let irefua = iref * 1e6
echo "iref_ua = $&irefua"

* start time: last sample outside 5% after the supply is final
let tfinal = vector(4)
let tfinal[0] = 20u
let tfinal[1] = 1.01m
let tfinal[2] = 10.01m
let tfinal[3] = 140u
let k = 0
foreach probe i(vp1) i(vp2) i(vp3) i(vp4)
  let icopy = abs({$probe})
  let outside = abs(icopy / iref - 1) gt 0.05
  let late = time ge tfinal[k]
  let tout = vecmax(outside * late * time)
  let start = (tout - tfinal[k]) * 1e6
  if start lt 0
    let start = 0
  end
  let iend = icopy[length(icopy) - 1] * 1e6
  echo "supply case $&k: final current $&iend ua"
  echo "start_us = $&start"
  let k = k + 1
end
.endc
.end
