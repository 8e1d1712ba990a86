switched-capacitor cmfb of ota1 and ota2 after a kicked start

.param tclk=1907.35n pw='tclk/2-24n' tdel=10n

* supply, references and bias
vdd vdd 0 {vdd}
vcm vcm_s 0 {vdd/2}
rcm vcm_s vcm 100
xbias vdd 0 vbp vbpc vbn vbnc vcmi bias

* phases through 50 ohm
vp1 p1_s 0 pulse(0 {vdd} {tdel} 2n 2n {pw} {tclk})
vp1b p1b_s 0 pulse({vdd} 0 {tdel} 2n 2n {pw} {tclk})
vp2 p2_s 0 pulse(0 {vdd} {tdel+tclk/2} 2n 2n {pw} {tclk})
vp2b p2b_s 0 pulse({vdd} 0 {tdel+tclk/2} 2n 2n {pw} {tclk})
rp1 p1_s p1 50
rp1b p1b_s p1b 50
rp2 p2_s p2 50
rp2b p2b_s p2b 50

* ota1 in differential unity feedback, int1 output load
xota1 i1p i1n o1p o1n cmc1 vbcm1 vbp vbn vbnc vdd 0 ota1
xcm1 o1p o1n cmc1 vcm vbcm1 p1 p1b p2 p2b vdd 0 cmfb
rf1n o1p i1n 1k
rf1p o1n i1p 1k
cl1p o1p 0 9p
cl1n o1n 0 9p

* ota2 with its inputs held near vcmi by a 1/4 divider, comparator load
xota2 i2p i2n o2p o2n cmc2 vbp vbpc vbn vbnc vdd 0 ota2
xcm2 o2p o2n cmc2 vcm vbn p1 p1b p2 p2b vdd 0 cmfb
rf2n o2p i2n 3meg
rf2p o2n i2p 3meg
rg2n vcmi i2n 1meg
rg2p vcmi i2p 1meg
cl2p o2p 0 1p
cl2n o2n 0 1p

* kick: both output common modes start far from vcm
.ic v(o1p)=0.95 v(o1n)=0.95 v(cmc1)=0.05 v(o2p)=0.25 v(o2n)=0.25 v(cmc2)=0.5

.save v(o1p) v(o1n) v(o2p) v(o2n) v(vcm)
.control
set num_threads=1
* read over the 30th clock
tran 2n 57.2205u
let cmo1 = (v(o1p) + v(o1n)) / 2
let cmo2 = (v(o2p) + v(o2n)) / 2
meas tran cm1 avg cmo1 from=55.31315u to=57.2205u
meas tran cm2 avg cmo2 from=55.31315u to=57.2205u
meas tran vcmavg avg v(vcm) from=55.31315u to=57.2205u
let err1 = abs(cm1 - vcmavg) * 1000
let err2 = abs(cm2 - vcmavg) * 1000
echo "ota1 output cm $&cm1 v"
echo "cm_err_mv = $&err1"
echo "ota2 output cm $&cm2 v"
echo "cm_err_mv = $&err2"
.endc
.end
