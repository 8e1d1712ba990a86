in-band input-referred noise of the first integrator, an estimate from .noise plus kt/c
* ngspice has no periodic noise analysis, so the sampled noise is estimated:
* ota1's input-referred spectrum from .noise, band-limited by the p2 loop,
* doubled by cds and spread over fs/2, plus kt/c of cs and cref, over osr.

.param tclk=1907.35n pw='tclk/2-24n' tdel=10n
.param osr=128
* int1 capacitors per side, as drawn in int1_sw
.param cs=10p cref=2p
* p2 feedback factor of ota1 in int1, from the loop bench
.param beta=0.4
.csparam osr={osr} cs={cs} cref={cref} beta={beta}

* supply, references and bias
vdd vdd 0 {vdd}
vcm vcm_s 0 {vdd/2}
rcm vcm_s vcm 100
xbias vdd 0 vbp vbpc vbn vbnc vcmi bias
cbias vcmi 0 1p

* phases through 50 ohm
vp1 p1_s 0 dc 0 pulse(0 {vdd} {tdel} 2n 2n {pw} {tclk})
vp1b p1b_s 0 dc {vdd} pulse({vdd} 0 {tdel} 2n 2n {pw} {tclk})
vp2 p2_s 0 dc 0 pulse(0 {vdd} {tdel+tclk/2} 2n 2n {pw} {tclk})
vp2b p2b_s 0 dc {vdd} pulse({vdd} 0 {tdel+tclk/2} 2n 2n {pw} {tclk})
rp1 p1_s p1 50
rp1b p1b_s p1b 50
rp2 p2_s p2 50
rp2b p2b_s p2b 50

* ota1 with its cmfb and the int1 output load
xota inp inn outp outn cmc vbcm vbp vbn vbnc vdd 0 ota1
xcm outp outn cmc vcm vbcm p1 p1b p2 p2b vdd 0 cmfb
clp outp 0 9p
cln outn 0 9p

* dc feedback for the transient, opened for the small-signal runs
rfbn outp inn 1k
rfbp outn inp 1k
cinp inp acp 1f
cinn inn acn 1f
vacp acp 0 dc {vdd/2} ac 1
vacn acn 0 dc {vdd/2}

* cmc held at its transient value by a servo through 1 tohm, idle in the transient
vcmt cmtarget 0 {vdd/2}
vsen servoon 0 0
bcms cmservo 0 v = v(vbcm) + 1e6 * v(servoon) * ((v(outp) + v(outn)) / 2 - v(cmtarget))
rcms cmservo cmc 1e12

* reads the simulation temperature
rtemp tempnode 0 1k
itemp tempnode 0 0

.save v(outp) v(outn) v(cmc) v(vcm) v(vdd) v(xota.tail)

.control
set num_threads=1
tran 2n 57.2205u
let vddval = v(vdd)[length(v(vdd)) - 1]
let vcmval = v(vcm)[length(v(vcm)) - 1]
let cmtran = (v(outp)[length(v(vdd)) - 1] + v(outn)[length(v(vdd)) - 1]) / 2
set vcmv = "$&vcmval"
set cmtv = "$&cmtran"

* park p1, open the dc feedback, close the ac inputs
alter vcmt dc = $&cmtran
alter vsen dc = 1
alter vp1 dc = $&vddval
alter vp1b dc = 0
alter vp2 dc = 0
alter vp2b dc = $&vddval
alter rfbn 1e9
alter rfbp 1e9
alter cinp 1
alter cinn 1

* operating point check
op
let cmerr = abs((v(outp) + v(outn)) / 2 - $vcmv)
let cmterr = abs($cmtv - $vcmv)
let opgood = (cmerr lt 0.02) * (cmterr lt 0.02)
set opgoodv = "$&opgood"
let tk = @rtemp[temp] + 273.15
set tkv = "$&tk"
if opgood = 0
  echo "operating point rejected: cm error $&cmerr transient cm error $&cmterr"
end

* open-loop unity-gain frequency
ac dec 20 1k 1g
let gain = abs(v(outp) - v(outn))
let ugf = 0
let k = 1
while k lt length(gain)
  if (gain[k - 1] ge 1) & (gain[k] lt 1)
    let ugf = real(frequency[k - 1]) * real(frequency[k] / frequency[k - 1]) ^ (log(gain[k - 1]) / (log(gain[k - 1]) - log(gain[k])))
  end
  let k = k + 1
end
let ugf = real(ugf)
set ugfv = "$&ugf"

* input-referred spectrum, differential
save all
noise v(outp, outn) vacp dec 20 10 1g
setplot noise1
let s = inoise_spectrum ^ 2
let f = real(frequency)
let fu = $ugfv * beta
let w = s / (1 + (f / fu) ^ 2)
let sigma2 = 0
let k = 1
while k lt length(f)
  let sigma2 = sigma2 + (w[k] + w[k - 1]) / 2 * (f[k] - f[k - 1])
  let k = k + 1
end
let white = 0
let k = 0
while k lt length(f)
  if (white = 0) & (f[k] ge 1e6)
    let white = sqrt(s[k]) * 1e9
  end
  let k = k + 1
end

* cds doubles the sampled variance; the summing node refers it to vin by (cs + cref)/cs
let vota2 = 2 * sigma2 * ((cs + cref) / cs) ^ 2 / osr
* cs in both phases and both halves, cref in both phases and both halves
let vktc2 = 4 * 1.380649e-23 * $tkv * (1 / cs + cref / cs ^ 2) / osr
let vn = sqrt(vota2 + vktc2) * 1e6
let vota = sqrt(vota2) * 1e6
let vktc = sqrt(vktc2) * 1e6
let report = $opgoodv * ($ugfv gt 0) * (sigma2 gt 0)
if report
  echo "estimate from .noise and kt/c, not a periodic noise analysis"
  echo "white_nv_rthz = $&white"
  echo "vn_ota_uvrms = $&vota"
  echo "vn_ktc_uvrms = $&vktc"
  echo "vn_uvrms = $&vn"
end
.endc
.end
