ota2 loop gain and phase margin in int2, p1 transfer and p2 hold

.param tclk=1907.35n pw='tclk/2-24n' tdel=10n early=7n

* supply, references and bias
vdd vdd 0 {vdd}
vcm vcm_s 0 {vdd/2}
rcm vcm_s vcm 100
vrp vrefp_s 0 {vdd/2+vref/2}
rrp vrefp_s vrefp 100
vrn vrefn_s 0 {vdd/2-vref/2}
rrn vrefn_s vrefn 100
xbias vdd 0 vbp vbpc vbn vbnc vcmi bias

* zero input through 1 kohm per side
rinp vcm inp 1k
rinn vcm inn 1k

* phases through 50 ohm; the early phases open 7 ns ahead
vp1 p1_s 0 dc 0 pulse(0 {vdd} {tdel} 2n 2n {pw} {tclk})
vp1b p1b_s 0 dc {vdd} pulse({vdd} 0 {tdel} 2n 2n {pw} {tclk})
vp1e p1e_s 0 dc 0 pulse(0 {vdd} {tdel} 2n 2n {pw-early} {tclk})
vp1eb p1eb_s 0 dc {vdd} pulse({vdd} 0 {tdel} 2n 2n {pw-early} {tclk})
vp2 p2_s 0 dc 0 pulse(0 {vdd} {tdel+tclk/2} 2n 2n {pw} {tclk})
vp2b p2b_s 0 dc {vdd} pulse({vdd} 0 {tdel+tclk/2} 2n 2n {pw} {tclk})
vp2e p2e_s 0 dc 0 pulse(0 {vdd} {tdel+tclk/2} 2n 2n {pw-early} {tclk})
vp2eb p2eb_s 0 dc {vdd} pulse({vdd} 0 {tdel+tclk/2} 2n 2n {pw-early} {tclk})
rp1 p1_s p1 50
rp1b p1b_s p1b 50
rp1e p1e_s p1e 50
rp1eb p1eb_s p1eb 50
rp2 p2_s p2 50
rp2b p2b_s p2b 50
rp2e p2e_s p2e 50
rp2eb p2eb_s p2eb 50

* dac bit alternating each clock, reset held through the transient
vd d_s 0 dc {vdd} pulse({vdd} 0 0 2n 2n {tclk-2n} {2*tclk})
vdb db_s 0 dc 0 pulse(0 {vdd} 0 2n 2n {tclk-2n} {2*tclk})
rd d_s d 50
rdb db_s db 50
vrst rst_s 0 {vdd}
rrst rst_s rst 50

* int2 as in its netlist, with a differential series source at the ota gates
.subckt int2_open VINP VINN VREFP VREFN VCM VCMI OUTP OUTN P1 P1B P1E P1EB P2 P2B P2E P2EB D DB RST
+ VBP VBPC VBN VBNC VDD VSS
xsw VINP VINN VREFP VREFN VCM VCMI SP SN OUTP OUTN P1 P1B P1E P1EB P2 P2B P2E P2EB D DB RST
+ VDD VSS int2_sw
vinjn GN SN dc 0 ac 0.5
vinjp GP SP dc 0 ac -0.5
xota GN GP OUTP OUTN CMC VBP VBPC VBN VBNC VDD VSS ota2
xcmfb OUTP OUTN CMC VCM VBN P1 P1B P2 P2B VDD VSS cmfb
.ends int2_open

xdut inp inn vrefp vrefn vcm vcmi w2p w2n p1 p1b p1e p1eb p2 p2b p2e p2eb d db rst
+ vbp vbpc vbn vbnc vdd 0 int2_open
* comparator input load
ccomp1 w2p 0 20f
ccomp2 w2n 0 20f

* Floating nodes: cmc, the ota inputs and (in int1) the summing nodes have no
* dc path, and switch and gate leakage (near 1 na) outweighs a plain 1 tohm hold.
* Servos idle in the transient therefore feed them through 1 tohm at the park:
* cmc so the output cm keeps its transient value, the others at their nominal
* level. Each adds at most 1e-6 s, under 1% of the ccds admittance at the crossover.
* The summing-node holds also take a differential share, 1e-6 s from each output
* to its summing node, that returns the output difference to its transient value.
* Without it that difference rests on picoampere leakage through the open-loop
* gain and settles over about 1 ms (cint times the gain against 1e-6 s), far past
* the 10 us transient op that ngspice falls back on when newton fails.
bhn hn_s 0 v = v(xhold) - v(dhold) + 1e6 * v(servoon) * (v(xhold) - v(dhold) - v(xdut.sn))
rhn hn_s xdut.sn 1e12
bhp hp_s 0 v = v(xhold) + v(dhold) + 1e6 * v(servoon) * (v(xhold) + v(dhold) - v(xdut.sp))
rhp hp_s xdut.sp 1e12
bdh dhold 0 v = 0.5 * v(servoon) * (v(w2p) - v(w2n) - v(dtarget))
vdt dtarget 0 0
vxh xhold_s 0 0.3
rxh xhold_s xhold 1
vcmt cmtarget 0 {vdd/2}
vsen servoon 0 0
bcms cmservo 0 v = v(vbn) + 1e6 * v(servoon) * ((v(w2p) + v(w2n)) / 2 - v(cmtarget))
rcms cmservo xdut.cmc 1e12

.save v(p1) v(p2) v(vcmi) v(w2p) v(w2n) v(vcm) v(vdd) v(xdut.sn) v(xdut.sp) v(xdut.gn) v(xdut.gp)
.control
set num_threads=1

* cmc floats in the dc operating point, so the output cm can start at a rail
* and the cmfb keeps about 0.7 of its error each clock, so 20 clocks are run
tran 2n 38.147u
let vddval = v(vdd)[length(v(vdd)) - 1]
let vcmval = v(vcm)[length(v(vcm)) - 1]
let cmtran = (v(w2p)[length(v(vcm)) - 1] + v(w2n)[length(v(vcm)) - 1]) / 2
let dmtran = v(w2p)[length(v(vcm)) - 1] - v(w2n)[length(v(vcm)) - 1]
echo "transient end: output cm $&cmtran vcm $&vcmval, output difference $&dmtran"
set vddv = "$&vddval"
set vcmv = "$&vcmval"
set dmv = "$&dmtran"

* Newton often fails at the parks, also on the op that each ac recomputes. The
* transient op that follows must outlast the held nodes' microsecond settling,
* or the ac is taken at another point than the one checked.
optran 1 1 1 1u 100u 0

* phases parked, reset released, servos on
alter vrst dc = 0
alter vd dc = $vddv
alter @vd[pulse] = [ $vddv $vddv 0 2n 2n 1u 2u ]
alter vdb dc = 0
alter @vdb[pulse] = [ 0 0 0 2n 2n 1u 2u ]
alter vcmt dc = $&cmtran
alter vdt dc = $&dmtran
let vcmival = v(vcmi)[length(v(vcm)) - 1]
alter vxh dc = $&vcmival
alter vsen dc = 1

* park: p1 charge transfer
alter vp1 dc = $vddv
alter @vp1[pulse] = [ $vddv $vddv 0 2n 2n 1u 2u ]
alter vp1b dc = 0
alter @vp1b[pulse] = [ 0 0 0 2n 2n 1u 2u ]
alter vp1e dc = $vddv
alter @vp1e[pulse] = [ $vddv $vddv 0 2n 2n 1u 2u ]
alter vp1eb dc = 0
alter @vp1eb[pulse] = [ 0 0 0 2n 2n 1u 2u ]
alter vp2 dc = 0
alter @vp2[pulse] = [ 0 0 0 2n 2n 1u 2u ]
alter vp2b dc = $vddv
alter @vp2b[pulse] = [ $vddv $vddv 0 2n 2n 1u 2u ]
alter vp2e dc = 0
alter @vp2e[pulse] = [ 0 0 0 2n 2n 1u 2u ]
alter vp2eb dc = $vddv
alter @vp2eb[pulse] = [ $vddv $vddv 0 2n 2n 1u 2u ]
op
let cmop = (v(w2p) + v(w2n)) / 2
let cmerr = abs(cmop - $vcmv)
let dmop = v(w2p) - v(w2n)
let dmerr = abs(dmop - $dmv)
let phasegood = (cmerr lt 0.02) * (dmerr lt 0.02) * (abs(v(p1) - $vddv) lt 0.05) * (abs(v(p2) - 0) lt 0.05)
show n : vsat vgs ids vds w l > sat_p1.txt
set opgoodv = "$&phasegood"
set cmerrv = "$&cmerr"
set dmerrv = "$&dmerr"
echo "p1 charge transfer: output cm $&cmop, output difference $&dmop"
ac dec 40 1k 1g
let loop = -(v(xdut.sn) - v(xdut.sp)) / (v(xdut.gn) - v(xdut.gp))
let loopmag = abs(loop)
let loopphase = cph(loop) * 180 / pi
let ugf = 0
let pm = 0
let k = 1
while k lt length(loopmag)
  if (loopmag[k - 1] ge 1) * (loopmag[k] lt 1)
    let frac = log(loopmag[k - 1]) / (log(loopmag[k - 1]) - log(loopmag[k]))
    let ugf = real(frequency[k - 1]) * real(frequency[k] / frequency[k - 1]) ^ frac
    let pm = 180 + loopphase[k - 1] + (loopphase[k] - loopphase[k - 1]) * frac
  end
  let k = k + 1
end
let ugfmhz = ugf / 1e6
let lowgain = db(loopmag[0])
echo "loop gain at 1 khz $&lowgain db"
let report = $opgoodv * (ugf gt 0)
if report
  echo "pm_deg = $&pm"
  echo "ugf_mhz = $&ugfmhz"
else
  echo "p1 charge transfer: not reported, cm error $cmerrv, difference error $dmerrv"
end

* park: p2 hold
alter vp1 dc = 0
alter @vp1[pulse] = [ 0 0 0 2n 2n 1u 2u ]
alter vp1b dc = $vddv
alter @vp1b[pulse] = [ $vddv $vddv 0 2n 2n 1u 2u ]
alter vp1e dc = 0
alter @vp1e[pulse] = [ 0 0 0 2n 2n 1u 2u ]
alter vp1eb dc = $vddv
alter @vp1eb[pulse] = [ $vddv $vddv 0 2n 2n 1u 2u ]
alter vp2 dc = $vddv
alter @vp2[pulse] = [ $vddv $vddv 0 2n 2n 1u 2u ]
alter vp2b dc = 0
alter @vp2b[pulse] = [ 0 0 0 2n 2n 1u 2u ]
alter vp2e dc = $vddv
alter @vp2e[pulse] = [ $vddv $vddv 0 2n 2n 1u 2u ]
alter vp2eb dc = 0
alter @vp2eb[pulse] = [ 0 0 0 2n 2n 1u 2u ]
op
let cmop = (v(w2p) + v(w2n)) / 2
let cmerr = abs(cmop - $vcmv)
let dmop = v(w2p) - v(w2n)
let dmerr = abs(dmop - $dmv)
let phasegood = (cmerr lt 0.02) * (dmerr lt 0.02) * (abs(v(p1) - 0) lt 0.05) * (abs(v(p2) - $vddv) lt 0.05)
show n : vsat vgs ids vds w l > sat_p2.txt
set opgoodv = "$&phasegood"
set cmerrv = "$&cmerr"
set dmerrv = "$&dmerr"
echo "p2 hold: output cm $&cmop, output difference $&dmop"
ac dec 40 1k 1g
let loop = -(v(xdut.sn) - v(xdut.sp)) / (v(xdut.gn) - v(xdut.gp))
let loopmag = abs(loop)
let loopphase = cph(loop) * 180 / pi
let ugf = 0
let pm = 0
let k = 1
while k lt length(loopmag)
  if (loopmag[k - 1] ge 1) * (loopmag[k] lt 1)
    let frac = log(loopmag[k - 1]) / (log(loopmag[k - 1]) - log(loopmag[k]))
    let ugf = real(frequency[k - 1]) * real(frequency[k] / frequency[k - 1]) ^ frac
    let pm = 180 + loopphase[k - 1] + (loopphase[k] - loopphase[k - 1]) * frac
  end
  let k = k + 1
end
let ugfmhz = ugf / 1e6
let lowgain = db(loopmag[0])
echo "loop gain at 1 khz $&lowgain db"
let report = $opgoodv * (ugf gt 0)
if report
  echo "pm_deg = $&pm"
  echo "ugf_mhz = $&ugfmhz"
else
  echo "p2 hold: not reported, cm error $cmerrv, difference error $dmerrv"
end
.endc
.end
