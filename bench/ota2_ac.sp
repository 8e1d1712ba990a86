ota2 open-loop gain against output swing, for the model
* as ota1_ac, with ota2's pmos inputs at vcmi: the dc feedback from each output
* is shifted down by vcm - vcmi, so the inputs sit where int2's summing nodes do

.param tclk=1907.35n pw='tclk/2-24n' tdel=10n

* supply, references and bias
vdd vdd 0 {vdd}
vcm vcm_s 0 {vdd/2}
rcm vcm_s vcm 100
xbias vdd 0 vbp vbpc vbn vbnc vcmi bias
cbias vcmi 0 1p

* phases through 50 ohm, p1 with clk high and p2 with clk low
vp1 p1_s 0 dc 0 pulse(0 {vdd} {tdel} 2n 2n {pw} {tclk})
vp1b p1b_s 0 dc {vdd} pulse({vdd} 0 {tdel} 2n 2n {pw} {tclk})
vp2 p2_s 0 dc 0 pulse(0 {vdd} {tdel+tclk/2} 2n 2n {pw} {tclk})
vp2b p2b_s 0 dc {vdd} pulse({vdd} 0 {tdel+tclk/2} 2n 2n {pw} {tclk})
rp1 p1_s p1 50
rp1b p1b_s p1b 50
rp2 p2_s p2 50
rp2b p2b_s p2b 50

* device under test with its cmfb as int2 wires them, cint2 and the comparator as load
xota inp inn outp outn cmc vbp vbpc vbn vbnc vdd 0 ota2
xcmfb outp outn cmc vcm vbn p1 p1b p2 p2b vdd 0 cmfb
clp outp 0 4p
cln outn 0 4p

* dc feedback through the level shift sets the output difference, ac enters through cin
bshp outp_l 0 v = v(outp) - v(vcm) + v(vcmi)
bshn outn_l 0 v = v(outn) - v(vcm) + v(vcmi)
vswp outp_l outp_f 0
vswn outn_f outn_l 0
rfbn outp_f inn 1k
rfbp outn_f inp 1k
cinp inp acp 1f
cinn inn acn 1f
vacp acp 0 dc 0.3 ac 0.5
vacn acn 0 dc 0.3 ac -0.5

* cmc held at its transient value by a servo through 1 tohm, idle in the transient
vcmt cmtarget 0 {vdd/2}
vsen servoon 0 0
bcms cmservo 0 v = v(vbn) + 1e6 * v(servoon) * ((v(outp) + v(outn)) / 2 - v(cmtarget))
rcms cmservo cmc 1e12

.save v(outp) v(outn) v(cmc) v(vcm) v(vdd) v(vcmi) v(inp) v(inn)

.control
set num_threads=1
tran 2n 57.2205u
let vddval = v(vdd)[length(v(vdd)) - 1]
let vcmval = v(vcm)[length(v(vcm)) - 1]
let cmtran = (v(outp)[length(v(vdd)) - 1] + v(outn)[length(v(vdd)) - 1]) / 2
echo "transient end: output cm $&cmtran vcm $&vcmval"
set vcmv = "$&vcmval"
set cmtv = "$&cmtran"

* Park p1 high, open the dc feedback, close the ac input. The feedback opens
* to 1 meg only, since the pmos gate leakage through 1 gohm moved the inputs
* 84 mv from vcmi at fast_hot; at 10 hz it returns 3e-5 of the output.
alter vcmt dc = $&cmtran
alter vsen dc = 1
alter vp1 dc = $&vddval
alter vp1b dc = 0
alter vp2 dc = 0
alter vp2b dc = $&vddval
alter rfbn 1e6
alter rfbp 1e6
alter cinp 1
alter cinn 1

* operating point checks at zero swing
op
let cmerr = abs((v(outp) + v(outn)) / 2 - $vcmv)
let cmterr = abs($cmtv - $vcmv)
let incm = (v(inp) + v(inn)) / 2 - v(vcmi)
let opgood = (cmerr lt 0.02) * (cmterr lt 0.02) * (abs(incm) lt 0.02)
set opgoodv = "$&opgood"
if opgood = 0
  echo "operating point rejected: cm error $&cmerr transient cm error $&cmterr input cm from vcmi $&incm"
end

ac lin 1 10 10
let gain0 = db(abs(v(outp) - v(outn)))
if $opgoodv * (gain0 gt 0)
  echo "gain_db = $&gain0"
end

* gain at 0.3 v and 0.6 v differential output
set point = 0
foreach half 0.15 0.3
  alter vswp dc = $half
  alter vswn dc = $half
  op
  let swcm = abs((v(outp) + v(outn)) / 2 - $vcmv)
  let vodout = v(outp) - v(outn)
  set swcmv = "$&swcm"
  set vodv = "$&vodout"
  ac lin 1 10 10
  let gsw = db(abs(v(outp) - v(outn)))
  let swcm = $swcmv
  echo "output $half v per side: differential $vodv cm error $swcmv"
  if $opgoodv * (swcm lt 0.02)
    if $point = 0
      echo "gain_db_swing_300 = $&gsw"
    else
      echo "gain_db_swing_600 = $&gsw"
    end
  end
  let nextpoint = $point + 1
  set point = "$&nextpoint"
end
.endc
.end
