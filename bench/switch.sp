int1_sw switch on-resistance

* each switch is read where it sits inside int1_sw: a small current is forced
* into one plate node and the drop to the node that the switch connects is read
xdut vinp vinn vrefp vrefn vcm vcmi sp sn xp xn outp outn
+ p1 p1b p1e p1eb p2 p2b p2e p2eb d db rst vdd 0 int1_sw

vsupply vdd 0 {vdd}

* sweep variable, -1 to 1 across each node range
vsweep s 0 0

* node levels
bvin vin_src 0 v = {vdd/2} + 0.1*v(s)
rvinp vin_src vinp 1k
rvinn vin_src vinn 1k
bcmi vcmi_src 0 v = 0.3 + 0.05*v(s)
rvcmi vcmi_src vcmi 50
vvcm vcm_src 0 {vdd/2}
rvcm vcm_src vcm 50
vrefp_src vrefp_src 0 {vdd/2 + vref/2}
rrefp vrefp_src vrefp 50
vrefn_src vrefn_src 0 {vdd/2 - vref/2}
rrefn vrefn_src vrefn 50

* out spans vcm +-0.3 V with kout = 1, vcmi to vcm with kout = 0
vkout kout 0 1
bout out_src 0 v = {vdd/2} + v(kout)*0.3*v(s) + (1 - v(kout))*({vdd/2} - 0.3)*(v(s) - 1)/2
routp out_src outp 50
routn out_src outn 50

* summing and x nodes float in the transfer phase, so they are held there
bsum sum_src 0 v = 0.3 + 0.05*v(s)
rsump sum_src sp 1e12
rsumn sum_src sn 1e12
rxp vcm xp 1e12
rxn vcm xn 1e12
* cint's output plates, held only while the reset switch is measured
rjp outp xdut.jp 1e12
rjn outn xdut.jn 1e12

* phases and data parked at the rails
vk1 k1 0 1
vk2 k2 0 0
vkd kd 0 1
vkrst krst 0 1
bp1 p1 0 v = {vdd}*v(k1)
bp1b p1b 0 v = {vdd}*(1 - v(k1))
bp1e p1e 0 v = {vdd}*v(k1)
bp1eb p1eb 0 v = {vdd}*(1 - v(k1))
bp2 p2 0 v = {vdd}*v(k2)
bp2b p2b 0 v = {vdd}*(1 - v(k2))
bp2e p2e 0 v = {vdd}*v(k2)
bp2eb p2eb 0 v = {vdd}*(1 - v(k2))
bd d 0 v = {vdd}*v(kd)
bdb db 0 v = {vdd}*(1 - v(kd))
brst rst 0 v = {vdd}*v(krst)

* test currents, 5 uA into each plate node
iap 0 xdut.ap 5u
ian 0 xdut.an 5u
irp 0 xdut.rp 5u
irn 0 xdut.rn 5u
iip 0 xdut.ip 0
iin 0 xdut.in 0
ijp 0 xdut.jp 0
ijn 0 xdut.jn 0
isp 0 sp 5u
isn 0 sn 5u
ixp 0 xp 5u
ixn 0 xn 5u

.control
set num_threads=1

* sampling phase, d high
dc vsweep -1 1 0.1
let input_p = (v(xdut.ap) - v(vinp))/5u/1k
let input_n = (v(xdut.an) - v(vinn))/5u/1k
let sum_p = (v(sp) - v(vcmi))/5u/1k
let sum_n = (v(sn) - v(vcmi))/5u/1k
let xout_p = (v(xp) - v(outp))/5u/1k
let xout_n = (v(xn) - v(outn))/5u/1k
let vrefn_p = (v(xdut.rp) - v(vrefn))/5u/1k
let vrefp_n = (v(xdut.rn) - v(vrefp))/5u/1k
let cs_path = vecmax(input_p + sum_p)
let other = vecmax(input_n + sum_n)
if other > cs_path
  let cs_path = other
end
let xout_worst = vecmax(xout_p)
let other = vecmax(xout_n)
if other > xout_worst
  let xout_worst = other
end
let ron = vecmax(input_p)
echo "switch vinp to ap, vin vcm +-0.1 V"
echo "ron_kohm = $&ron"
let ron = vecmax(input_n)
echo "switch vinn to an, vin vcm +-0.1 V"
echo "ron_kohm = $&ron"
let ron = vecmax(sum_p)
echo "switch sp to vcmi, vcmi 0.25 to 0.35 V"
echo "ron_kohm = $&ron"
let ron = vecmax(sum_n)
echo "switch sn to vcmi, vcmi 0.25 to 0.35 V"
echo "ron_kohm = $&ron"
let ron = vecmax(xout_p)
echo "switch xp to outp, out vcm +-0.3 V"
echo "ron_kohm = $&ron"
let ron = vecmax(xout_n)
echo "switch xn to outn, out vcm +-0.3 V"
echo "ron_kohm = $&ron"
let ron = vecmax(vrefn_p)
echo "switch rp to vrefn, d high"
echo "ron_kohm = $&ron"
let ron = vecmax(vrefp_n)
echo "switch rn to vrefp, d high"
echo "ron_kohm = $&ron"
echo "cs_path_kohm = $&cs_path"
echo "xout_kohm = $&xout_worst"

* sampling phase, d low
alter vkd dc = 0
dc vsweep -1 1 0.1
let ron = vecmax((v(xdut.rp) - v(vrefp))/5u/1k)
echo "switch rp to vrefp, d low"
echo "ron_kohm = $&ron"
let ron = vecmax((v(xdut.rn) - v(vrefn))/5u/1k)
echo "switch rn to vrefn, d low"
echo "ron_kohm = $&ron"

* transfer phase, out over the w1 peak of vcm +-0.33 V
alter vk1 dc = 0
alter vk2 dc = 1
alter vkrst dc = 0
alter vkout dc = 1.1
alter iip dc = 5u
alter iin dc = 5u
alter ijp dc = 5u
alter ijn dc = 5u
alter rsump = 1
alter rsumn = 1
alter rxp = 1
alter rxn = 1
dc vsweep -1 1 0.1
let ron = vecmax((v(xdut.ap) - v(vcm))/5u/1k)
echo "switch ap to vcm"
echo "ron_kohm = $&ron"
let ron = vecmax((v(xdut.an) - v(vcm))/5u/1k)
echo "switch an to vcm"
echo "ron_kohm = $&ron"
let ron = vecmax((v(xdut.rp) - v(vcm))/5u/1k)
echo "switch rp to vcm"
echo "ron_kohm = $&ron"
let ron = vecmax((v(xdut.rn) - v(vcm))/5u/1k)
echo "switch rn to vcm"
echo "ron_kohm = $&ron"
let ron = vecmax((v(xdut.ip) - v(sp))/5u/1k)
echo "switch ip to sp, sp 0.25 to 0.35 V"
echo "ron_kohm = $&ron"
let ron = vecmax((v(xdut.in) - v(sn))/5u/1k)
echo "switch in to sn, sn 0.25 to 0.35 V"
echo "ron_kohm = $&ron"
let jout_p = (v(xdut.jp) - v(outp))/5u/1k
let jout_n = (v(xdut.jn) - v(outn))/5u/1k
let jout_worst = vecmax(jout_p)
let other = vecmax(jout_n)
if other > jout_worst
  let jout_worst = other
end
let ron = vecmax(jout_p)
echo "switch jp to outp, out vcm +-0.33 V"
echo "ron_kohm = $&ron"
let ron = vecmax(jout_n)
echo "switch jn to outn, out vcm +-0.33 V"
echo "ron_kohm = $&ron"
echo "jout_kohm = $&jout_worst"

* reset: the steering opens cint's switches to s and out while rst is high, so
* the reset switch is measured alone, from ip to jp with jp held at out
alter vkrst dc = 1
alter vkout dc = 0
alter rsump = 1e12
alter rsumn = 1e12
alter rxp = 1e12
alter rxn = 1e12
alter rjp = 1
alter rjn = 1
alter isp dc = 0
alter isn dc = 0
alter ixp dc = 0
alter ixn dc = 0
alter ijp dc = 0
alter ijn dc = 0
dc vsweep -1 1 0.1
let ron = vecmax((v(xdut.ip) - v(xdut.jp))/5u/1k)
echo "reset switch ip to jp, jp 0.3 V to vcm"
echo "ron_kohm = $&ron"
let ron = vecmax((v(xdut.in) - v(xdut.jn))/5u/1k)
echo "reset switch in to jn, jn 0.3 V to vcm"
echo "ron_kohm = $&ron"
.endc
.end
