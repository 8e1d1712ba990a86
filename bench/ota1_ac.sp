ota1 open-loop gain against output swing, gbw and saturation margins
* the switched cmfb leaves cmc without a dc path, so the operating point comes
* from a clocked transient and cmc and the refresh plates are then held through 1 tohm

.param tclk=1907.35n pw='tclk/2-24n' tdel=10n
.param vod=0.3 vodmax=0.6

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

* device under test with its cmfb as int1 wires them, and int1's output load
.include netlist/int1.spice
xamp inp inn outp outn cmc vcm vbp vbn vbnc p1 p1b p2 p2b vdd 0 ota1_cm
clp outp 0 9p
cln outn 0 9p

* dc feedback sets the output difference, ac enters through cin
vswp outp outp_f 0
vswn outn_f outn 0
rfbn outp_f inn 1k
rfbp outn_f inp 1k
cinp inp acp 1f
cinn inn acn 1f
vacp acp 0 dc {vdd/2} ac 0.5
vacn acn 0 dc {vdd/2} ac -0.5

* cmc has no dc path, and the leakage of the off switches outweighs a plain
* 1 tohm hold, so the held value comes from a servo on the output cm. It is
* idle in the transient and feeds cmc through 1 tohm only.
vcmt cmtarget 0 {vdd/2}
vsen servoon 0 0
bcms cmservo 0 v = v(xamp.vbcm) + 1e6 * v(servoon) * ((v(outp) + v(outn)) / 2 - v(cmtarget))
rcms cmservo cmc 1e12

.save v(outp) v(outn) v(cmc) v(vcm) v(vdd) v(xamp.xota.tail) v(xamp.xota.qp) v(xamp.xota.qn)

.control
set num_threads=1
tran 2n 57.2205u
let vddval = v(vdd)[length(v(vdd)) - 1]
let vcmval = v(vcm)[length(v(vcm)) - 1]
let cmcval = v(cmc)[length(v(cmc)) - 1]
let cmtran = (v(outp)[length(v(cmc)) - 1] + v(outn)[length(v(cmc)) - 1]) / 2
echo "transient end: cmc $&cmcval output cm $&cmtran vcm $&vcmval"
set vcmv = "$&vcmval"
set cmtv = "$&cmtran"

* park p1 high, open the dc feedback, close the ac input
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

* operating point checks at zero swing
op
let cmop = (v(outp) + v(outn)) / 2
let cmerr = abs(cmop - $vcmv)
let cmterr = abs($cmtv - $vcmv)
let tailvds = v(xamp.xota.tail)
let stagecm = (v(xamp.xota.qp) + v(xamp.xota.qn)) / 2
let opgood = (cmerr lt 0.02) * (cmterr lt 0.02)
show n : vsat vgs ids vds w l > sat_op.txt
set opgoodv = "$&opgood"
set tailv = "$&tailvds"
if opgood
  echo "stage_cm_v = $&stagecm"
else
  echo "operating point rejected: cm error $&cmerr transient cm error $&cmterr"
end

* gain at zero swing and gbw
ac dec 20 10 1g
let gain = abs(v(outp) - v(outn))
let gdb = db(gain)
let gain0 = gdb[0]
let ugf = 0
let k = 1
while k lt length(gain)
  if (gain[k - 1] ge 1) & (gain[k] lt 1)
    let ugf = real(frequency[k - 1]) * real(frequency[k] / frequency[k - 1]) ^ (log(gain[k - 1]) / (log(gain[k - 1]) - log(gain[k])))
  end
  let k = k + 1
end

let ugf = real(ugf)
let report = $opgoodv * (gain0 gt 0) * (ugf gt 0)
set reportv = "$&report"
set gain0v = "$&gain0"
if report
  echo "gain_db = $&gain0"
  let gbw = ugf / 1e6
  echo "gbw_mhz = $&gbw"
  echo "tail_vds = $tailv"
end

* gain at 0.3 v and 0.6 v differential output
set point = 0
foreach half 0.15 0.3
  alter vswp dc = $half
  alter vswn dc = $half
  op
  let swcm = abs((v(outp) + v(outn)) / 2 - $vcmv)
  let vodout = v(outp) - v(outn)
  let swgood = $opgoodv * (swcm lt 0.02) * (abs(vodout - 2 * $half) lt 0.01)
  set swcmv = "$&swcm"
  set vodv = "$&vodout"
  set swgoodv = "$&swgood"
  show n : vsat vgs ids vds w l > sat_sw{$half}.txt
  ac lin 1 10 10
  let gsw = db(abs(v(outp) - v(outn)))
  echo "output $half v per side: differential $vodv cm error $swcmv"
  if $swgoodv
    if $point = 0
      echo "gain_db_swing_300 = $&gsw"
      echo "gain_db_swing = $&gsw"
      if $reportv
        let drop = $gain0v - gsw
        echo "gain_drop_db = $&drop"
      end
    else
      echo "gain_db_swing_600 = $&gsw"
    end
  end
  let nextpoint = $point + 1
  set point = "$&nextpoint"
end
.endc
.end
