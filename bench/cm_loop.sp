common-mode loop gain and phase margin of ota1 and ota2 in every phase configuration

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

* int1 and int2 as in their netlists, with the cmc net cut between the cmfb
* (cmc) and the ota (cmg) so that the cut can be reached from the top level
.subckt int1_cm VINP VINN VREFP VREFN VCM VCMI OUTP OUTN P1 P1B P1E P1EB P2 P2B P2E P2EB D DB RST
+ VBP VBPC VBN VBNC VDD VSS CMC CMG
xsw VINP VINN VREFP VREFN VCM VCMI SP SN XP XN OUTP OUTN P1 P1B P1E P1EB P2 P2B P2E P2EB D DB RST
+ VDD VSS int1_sw
xota XN XP OUTP OUTN CMG VBCM VBP VBN VBNC VDD VSS ota1
xcmfb OUTP OUTN CMC VCM VBCM P1 P1B P2 P2B VDD VSS cmfb
.ends int1_cm

.subckt int2_cm VINP VINN VREFP VREFN VCM VCMI OUTP OUTN P1 P1B P1E P1EB P2 P2B P2E P2EB D DB RST
+ VBP VBPC VBN VBNC VDD VSS CMC CMG
xsw VINP VINN VREFP VREFN VCM VCMI SP SN OUTP OUTN P1 P1B P1E P1EB P2 P2B P2E P2EB D DB RST
+ VDD VSS int2_sw
xota SN SP OUTP OUTN CMG VBP VBPC VBN VBNC VDD VSS ota2
xcmfb OUTP OUTN CMC VCM VBN P1 P1B P2 P2B VDD VSS cmfb
.ends int2_cm

xdut1 inp inn vrefp vrefn vcm vcmi w1p w1n p1 p1b p1e p1eb p2 p2b p2e p2eb d db rst
+ vbp vbpc vbn vbnc vdd 0 cmc1 cmg1 int1_cm
xdut2 w1p w1n vrefp vrefn vcm vcmi w2p w2n p1 p1b p1e p1eb p2 p2b p2e p2eb d db rst
+ vbp vbpc vbn vbnc vdd 0 cmc2 cmg2 int2_cm
ccomp1 w2p 0 20f
ccomp2 w2n 0 20f

* Common-mode cut: a series voltage and a shunt current injection at cmc, which
* carries no differential signal. Each alone is loaded by the gate and capacitor
* impedances on both sides, so the loop gain is formed from the two runs.
vbrk1 cmg1 cmc1 dc 0 ac 0
ibrk1 0 cmg1 dc 0 ac 0
vbrk2 cmg2 cmc2 dc 0 ac 0
ibrk2 0 cmg2 dc 0 ac 0

* OTA1's first-stage cm loop (GP/GN, the pairs, TOP, the tops, the folds, QP/QN
* and R1/R2) lies inside the ota1 leaf and can't be cut. By Blackman's relation the
* cm impedance at GP/GN is Z0 / (1 + T), with Z0 the impedance while TOP is held,
* and the return ratio with the port shorted is zero because the pairs sense GP/GN.
* TOP is held by superposition of a run that injects at TOP, since a capacitor hold
* moved the operating point wherever ngspice fell back to a transient op.
igp1 0 xdut1.xota.gp dc 0 ac 0
ign1 0 xdut1.xota.gn dc 0 ac 0
itop1 0 xdut1.xota.top dc 0 ac 0

* Holds of the floating nodes, as in the differential loop benches. Each servo
* feeds its node through 1 TOhm and adds 1 uS to it, small against the ccds and
* cint admittances at the crossover. The cmc servo also forms a common-mode path
* from the outputs, 1 uS against the cmfb's 15 uS at 2 MHz. A servo ten times
* weaker moved the margins by under 0.5 degree at typ, but missed the output cm
* by up to 60 mV at slow_hot, so the full gain is kept.
bhxn hxn_s 0 v = v(xhold) + 1e6 * v(servoon) * (v(xhold) - v(xdut1.xn))
rhxn hxn_s xdut1.xn 1e12
bhxp hxp_s 0 v = v(xhold) + 1e6 * v(servoon) * (v(xhold) - v(xdut1.xp))
rhxp hxp_s xdut1.xp 1e12
bhsn hsn_s 0 v = v(shold) + 1e6 * v(servoon) * (v(shold) - v(xdut1.sn))
rhsn hsn_s xdut1.sn 1e12
bhsp hsp_s 0 v = v(shold) + 1e6 * v(servoon) * (v(shold) - v(xdut1.sp))
rhsp hsp_s xdut1.sp 1e12
* OTA2's holds also return its output difference to the transient's value, as
* in its differential loop bench. Newton fails on this deck, and the 10 us
* transient op that follows settles the difference only with ten times that
* bench's gain (10 uS from each output to its summing node). The share sees no
* common mode, so the cm loop is left as it was.
bhgn hgn_s 0 v = v(shold) - v(dhold2) + 1e6 * v(servoon) * (v(shold) - v(dhold2) - v(xdut2.sn))
rhgn hgn_s xdut2.sn 1e12
bhgp hgp_s 0 v = v(shold) + v(dhold2) + 1e6 * v(servoon) * (v(shold) + v(dhold2) - v(xdut2.sp))
rhgp hgp_s xdut2.sp 1e12
bdh2 dhold2 0 v = 5 * v(servoon) * (v(w2p) - v(w2n) - v(dtarget2))
vdt2 dtarget2 0 0
bcm1 cm1_s 0 v = v(xdut1.vbcm) + 1e6 * v(servoon) * ((v(w1p) + v(w1n)) / 2 - v(cmtarget1))
rcm1 cm1_s cmc1 1e12
bcm2 cm2_s 0 v = v(vbn) + 1e6 * v(servoon) * ((v(w2p) + v(w2n)) / 2 - v(cmtarget2))
rcm2 cm2_s cmc2 1e12
vsh shold 0 0.3
vxh xhold 0 {vdd/2}
vct1 cmtarget1 0 {vdd/2}
vct2 cmtarget2 0 {vdd/2}
vsen servoon 0 0

.save v(p1) v(p2) v(vcmi) v(vcm) v(vdd) v(w1p) v(w1n) v(w2p) v(w2n)
.save v(cmc1) v(cmg1) v(cmc2) v(cmg2) i(vbrk1) i(vbrk2)
.save v(xdut1.xota.gp) v(xdut1.xota.gn) v(xdut1.xota.top)
.control
set num_threads=1

* cmc floats in the dc operating point, so the output cm can start at a rail
* and the cmfb keeps about 0.7 of its error each clock, so 20 clocks are run
tran 2n 38.147u
let last = length(v(vdd)) - 1
let vddval = v(vdd)[last]
let vcmval = v(vcm)[last]
let cm1tran = (v(w1p)[last] + v(w1n)[last]) / 2
let cm2tran = (v(w2p)[last] + v(w2n)[last]) / 2
let dm2tran = v(w2p)[last] - v(w2n)[last]
let vcmival = v(vcmi)[last]
echo "transient end: output cm $&cm1tran (ota1) $&cm2tran (ota2), vcm $&vcmval"
set vddv = "$&vddval"
set vcmv = "$&vcmval"
set dm2v = "$&dm2tran"

* reset released, dac parked, servos on at the transient's levels
alter vrst dc = 0
alter vd dc = $vddv
alter @vd[pulse] = [ $vddv $vddv 0 2n 2n 1u 2u ]
alter vdb dc = 0
alter @vdb[pulse] = [ 0 0 0 2n 2n 1u 2u ]
alter vct1 dc = $&cm1tran
alter vct2 dc = $&cm2tran
alter vdt2 dc = $&dm2tran
alter vxh dc = $&cm1tran
alter vsh dc = $&vcmival
alter vsen dc = 1

foreach park 2 1
  if $park = 2
    set on = ( vp2 vp2e )
    set onb = ( vp2b vp2eb )
    set off = ( vp1 vp1e )
    set offb = ( vp1b vp1eb )
    set p1level = 0
    set p2level = $vddv
    set name1 = "ota1 p2 transfer"
    set name3 = "ota1 p2 transfer, first stage"
    set name2 = "ota2 p2 hold"
  else
    set on = ( vp1 vp1e )
    set onb = ( vp1b vp1eb )
    set off = ( vp2 vp2e )
    set offb = ( vp2b vp2eb )
    set p1level = $vddv
    set p2level = 0
    set name1 = "ota1 p1 unity gain"
    set name3 = "ota1 p1 unity gain, first stage"
    set name2 = "ota2 p1 transfer"
  end
  foreach source $on
    alter $source dc = $vddv
    alter @{$source}[pulse] = [ $vddv $vddv 0 2n 2n 1u 2u ]
  end
  foreach source $onb
    alter $source dc = 0
    alter @{$source}[pulse] = [ 0 0 0 2n 2n 1u 2u ]
  end
  foreach source $off
    alter $source dc = 0
    alter @{$source}[pulse] = [ 0 0 0 2n 2n 1u 2u ]
  end
  foreach source $offb
    alter $source dc = $vddv
    alter @{$source}[pulse] = [ $vddv $vddv 0 2n 2n 1u 2u ]
  end
  op
  let phases_parked = (abs(v(p1) - $p1level) lt 0.05) * (abs(v(p2) - $p2level) lt 0.05)

  let cmerr1 = abs((v(w1p) + v(w1n)) / 2 - $vcmv)
  let cmerr2 = abs((v(w2p) + v(w2n)) / 2 - $vcmv)
  let good1 = phases_parked * (cmerr1 lt 0.02)
  let dmerr2 = abs(v(w2p) - v(w2n) - $dm2v)
  let good2 = phases_parked * (cmerr2 lt 0.02) * (dmerr2 lt 0.02)
  set good1v = "$&good1"
  set good2v = "$&good2"
  set cmerr1v = "$&cmerr1"
  set cmerr2v = "$&cmerr2"
  set dmerr2v = "$&dmerr2"

  foreach cmloop 1 2 3
    if $cmloop = 2
      set name = "$name2"
      set good = $good2v
      echo "$name: output cm error $cmerr2v V"
      echo "$name: output difference error $dmerr2v V"
    else
      set name = "$name1"
      set good = $good1v
    end
    if $cmloop = 1
      echo "$name: output cm error $cmerr1v V"
    end

    if $cmloop = 3
      set name = "$name3"

      * cm injection at gp/gn, then at top
      alter @igp1[acmag] = 1
      alter @ign1[acmag] = 1
      ac dec 40 1k 1g
      let vport = (v(xdut1.xota.gp) + v(xdut1.xota.gn)) / 2
      let vtop = v(xdut1.xota.top)
      set portrun = "$curplot"
      alter @igp1[acmag] = 0
      alter @ign1[acmag] = 0
      alter @itop1[acmag] = 1
      ac dec 40 1k 1g
      alter @itop1[acmag] = 0

      * Z0 / Z - 1 with Z0 = Z - vtop vport' / vtop', primes for the run at top
      let vportb = (v(xdut1.xota.gp) + v(xdut1.xota.gn)) / 2
      let loop = -{$portrun}.vtop * vportb / ({$portrun}.vport * v(xdut1.xota.top))
    else

      * series voltage injection
      alter @vbrk{$cmloop}[acmag] = 1
      alter @ibrk{$cmloop}[acmag] = 0
      ac dec 40 1k 1g
      let tv = -v(cmc{$cmloop}) / v(cmg{$cmloop})
      set vrun = "$curplot"

      * shunt current injection
      alter @vbrk{$cmloop}[acmag] = 0
      alter @ibrk{$cmloop}[acmag] = 1
      ac dec 40 1k 1g
      let ia = i(vbrk{$cmloop})
      let ti = ia / (1 - ia)
      let tv = {$vrun}.tv
      let loop = (tv * ti - 1) / (tv + ti + 2)
      alter @ibrk{$cmloop}[acmag] = 0
    end

    let loopmag = abs(loop)
    let loopphase = cph(loop) * 180 / pi
    let crossings = 0
    let pm = 360
    let ugf = 0
    let k = 1
    while k lt length(loopmag)
      if (loopmag[k - 1] ge 1) * (loopmag[k] lt 1)
        let frac = log(loopmag[k - 1]) / (log(loopmag[k - 1]) - log(loopmag[k]))
        let fcross = real(frequency[k - 1]) * real(frequency[k] / frequency[k - 1]) ^ frac
        let pmcross = 180 + loopphase[k - 1] + (loopphase[k] - loopphase[k - 1]) * frac
        while pmcross gt 180
          let pmcross = pmcross - 360
        end
        while pmcross le -180
          let pmcross = pmcross + 360
        end
        let crossings = crossings + 1
        if pmcross lt pm
          let pm = pmcross
          let ugf = fcross
        end
      end
      let k = k + 1
    end
    let lowgain = db(loopmag[0])
    let ugfmhz = ugf / 1e6
    echo "$name: cm loop gain at 1 khz $&lowgain db, $&crossings unity crossings"
    if $good * (crossings gt 0) * (loopmag[0] gt 1)
      echo "$name: cm crossover $&ugfmhz MHz"
      echo "cm_pm_deg = $&pm"
    else
      echo "$name: not reported"
      if crossings gt 0
        echo "$name: the refused operating point read $&pm deg at $&ugfmhz MHz"
      end
    end
  end
end
.endc
.end
