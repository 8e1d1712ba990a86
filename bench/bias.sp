bias start-up after supply ramps, a dip to 0 V and a release, against a forced on-state

.param tdip=100u trel=400u

* forced copy: start-up held off, core current injected for 20 us then removed,
* so its final current is the core's own on-state
vsf vddf 0 {vdd}
xf vddf 0 vbpf vbpcf vbnf vbncf vcmif bias
iforce 0 xf.ng pwl(0 2u 20u 2u 21u 0)
vsuoff xf.su 0 0

* ramps of 10 us, 1 ms and 10 ms, all starting at 10 us
vs1 vdd1 0 pwl(0 0 10u 0 20u {vdd})
x1 vdd1 0 vbp1 vbpc1 vbn1 vbnc1 vcmi1 bias
vs2 vdd2 0 pwl(0 0 10u 0 1.01m {vdd})
x2 vdd2 0 vbp2 vbpc2 vbn2 vbnc2 vcmi2 bias
vs3 vdd3 0 pwl(0 0 10u 0 10.01m {vdd})
x3 vdd3 0 vbp3 vbpc3 vbn3 vbnc3 vcmi3 bias

* dip to 0 V for 60 us, back at full supply at 180 us
vs4 vdd4 0 pwl(0 {vdd} {tdip} {vdd} {tdip+10u} 0 {tdip+70u} 0 {tdip+80u} {vdd})
x4 vdd4 0 vbp4 vbpc4 vbn4 vbnc4 vcmi4 bias

* supply up, core clamped at zero current by kit devices, released at trel
vs5 vdd5 0 {vdd}
x5 vdd5 0 vbp5 vbpc5 vbn5 vbnc5 vcmi5 bias
vhold hold_s 0 pwl(0 {vdd} {trel} {vdd} {trel+10n} 0)
rhold hold_s hold 1k
vholdb holdb_s 0 pwl(0 0 {trel} 0 {trel+10n} {vdd})
rholdb holdb_s holdb 1k
xclampn x5.ng hold 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xclampp x5.pg holdb vdd5 vdd5 sg13_lv_pmos w=2u l=0.13u ng=1 m=1

* reference current: one sink unit on each vbn, drain at 0.6 V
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
vp5 d5 0 0.6
xm5 d5 vbn5 0 0 sg13_lv_nmos w=8u l=2u ng=1 m=1

* ota-like loads on the bias lines
cl1 vbp1 vdd1 2p
cl2 vbp2 vdd2 2p
cl3 vbp3 vdd3 2p
cl4 vbp4 vdd4 2p
cl5 vbp5 vdd5 2p
clf vbpf vddf 2p
cn1 vbn1 0 2p
cn2 vbn2 0 2p
cn3 vbn3 0 2p
cn4 vbn4 0 2p
cn5 vbn5 0 2p
cnf vbnf 0 2p

.save i(vpf) i(vp1) i(vp2) i(vp3) i(vp4) i(vp5) @n.x1.xm7.nsg13_lv_nmos[ids] @n.x1.xm2.nsg13_lv_nmos[ids]
.control
set num_threads=1
tran 1u 10.21m 0 5u

* the forced copy sets the target
let iforced = abs(i(vpf))
let iref = iforced[length(iforced) - 1]
let irefua = iref * 1e6
if iref gt 1e-7
  echo "iref_ua = $&irefua"
end

* start time: last sample outside 5% after the supply is final or the clamp is let go
let tfinal = vector(5)
let tfinal[0] = 20u
let tfinal[1] = 1.01m
let tfinal[2] = 10.01m
let tfinal[3] = 180u
let tfinal[4] = 400u
let k = 0
foreach probe i(vp1) i(vp2) i(vp3) i(vp4) i(vp5)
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
  if iref gt 1e-7
    echo "start_us = $&start"
  end
  let k = k + 1
end

* settled start-up injection against the core branch
let isu = abs(@n.x1.xm7.nsg13_lv_nmos[ids])
let icore = abs(@n.x1.xm2.nsg13_lv_nmos[ids])
let isuend = isu[length(isu) - 1]
let icoreend = icore[length(icore) - 1]
if icoreend gt 1e-7
  let share = 100 * isuend / icoreend
  echo "startup_pct = $&share"
end
.endc
.end
