Design notes
============

Each note records a design failure met while building PAPSD2, with its cause and its fix.
Runs are schematic-level ngspice runs of the benches named.

Current mirrors off by up to 1.6 times
--------------------------------------
Cause: sg13_lv NMOS at low current density has a low output resistance (gds/Id about
1 per volt at L = 1 um), so a diode at 0.26 V does not copy to a source at 0.8 V.
Fix: NMOS current sources at L = 2 um, cascoded mirrors in the bias branches, and every
source sized in whole units of its reference diode.

CMFB output common mode 40 mV from VCM
--------------------------------------
Cause: the CMC-driven sinks carry the small difference between the top and tail currents,
and a switched-capacitor CMFB settles with an error set by CMC - VBN.
Fix: VBP is derived from a VBN unit and the top, tail and sink ratios are balanced
(cmfb bench at typ: 2.7 mV for OTA1).

Wide-swing cascode replica in triode
------------------------------------
Cause: in weak inversion the replica cascode of the wide-swing bias has no headroom.
Fix: plain diode references, with VBNC and VBPC set by a resistor drop.

Operating point of the AC benches railed
----------------------------------------
Cause: gate leakage of the off switches and of the input pair (about 1 nA) outweighs a
1 TOhm hold, and a 1e12 H choke stopped the run with a time step too small.
Fix: the AC and loop benches hold CMC, X and S through 1 TOhm to servo sources that
track the transient's last value, add at most 1e-6 S, and refuse to print unless the
parked phases are really at their parked levels.

Parked phases silently ignored
------------------------------
Cause: when the DC operating point fails, ngspice falls back to a transient operating
point, which takes a pulse source's value at time zero instead of the parked DC value.
Fix: the decks set both the DC and the pulse values of each parked phase and check the
phase levels before printing.

Top PMOS of OTA1 out of saturation at slow_cold
-----------------------------------------------
Cause: VBPC sat too high for 1.08 V and -40 C (-13 to -21 mV saturation margin).
Fix: the VBPC resistor was lengthened from 95 um to 130 um.

Internal net merged with a port
-------------------------------
Cause: ngspice ignores case, so an internal net p1 of clkgen was the port P1.
Fix: internal nets of clkgen were renamed.

Early-opening delay out of its 5 to 10 ns window
------------------------------------------------
Cause: rhigh varies by about 25% over the corners and by -2300 ppm/K, which spread the
early delay from 4.2 to 10.1 ns.
Fix: rppd (10%, 170 ppm/K), which gives 6.2 to 9.1 ns over the four corners.

Comparator hysteresis of 7.6 mV
-------------------------------
Cause: a NAND SR latch loaded the regenerative latch's outputs unequally, depending on
the state it held.
Fix: isolating inverters and a NOR SR latch (comp bench: below the 0.4 mV ramp step).

OTA1 cascodes out of saturation at fast_hot
-------------------------------------------
Cause: VBPC is one resistor drop and one diode below VDD, and the drop grows with the
bias current, which is 5.1 uA at fast_hot against 2.5 uA at typ. The 130 um resistor
chosen for slow_cold leaves the PMOS cascodes XM6 and XM7 14 to 18 mV in triode at
1.32 V, so ota1_ac, ota1_loop and noise refuse the operating point there, and OTA2
misses its common mode by 19.8 mV. Fix: the wide-swing cascode bias of the note
"Cascode bias that did not track the OTA devices" below.

int1 settling and OTA1 gain at slow_hot
---------------------------------------
Cause: at 85 C on the slow process OTA1 has 55.8 dB of gain (60 required) and 6.1 MHz of
gain-bandwidth, and int1 takes 1033.6 ns to settle to 0.1% against 954 ns, 107 ns after
int2's sample has opened. Fix: the current split and boosters of the notes "OTA1 gain
lost to the current split" and "Booster doublet in the settling window" below.

Whole-modulator transient stops with a time step too small
----------------------------------------------------------
The mod transient stopped at random clocks with "Timestep too small ... trouble with
node vdd", as did 6 of the 40 int1_offset samples at slow_cold.

Cause: Newton diverges across a logic flip. At slow_cold the last good point lay where
clkgen's RC-delayed node crossed the trip point of its long-L inverter, and the gate
chain behind it flipped inside one 1.77 ns step. The sg13_lv devices are PSP103 loaded
through OSDI, which has no voltage limiting, so the iterates grew from 3.9 kV to
2.5e10 V in six iterations. PSP103 returns NaN beyond a junction forward bias of about
1e7 V. ngspice starts each shorter retry from the last iterate rather than from the last
accepted point, so once the vector holds NaN every retry fails and the step shrinks to
1.25e-20 s. The node named in the message is only the first equation that the NaN test
reaches. Tolerances (reltol 1e-3 and 1e-4), trap and gear, gmin, itl4, rshunt and KLU
leave this unchanged. A global maximum step of 0.5 ns cures it but costs 3.3 times the
CPU time.

Fix: the mod and int1_offset benches place breakpoints every 1 ns for the 42 ns after
each clock edge, where every logic chain of the modulator switches. After a breakpoint
ngspice restarts at a tenth of the interval with first-order integration, so no step
across a flip exceeds about 0.4 ns, while the rest of each half period keeps its long
steps. A 60-clock slow_cold run that had stopped at clock 7 then completed, at about
15% more time points, and mod ran its 276 clocks at all four corners (density error
0.0016 to 0.0055, ``signoff sim signoff/papsd2.toml mod``, schematic).

LAT was also moved. It rose within 0.2 ns of P2 and P2E, so the comparator regenerated
while the P2 switches closed and kicked W2. It now rises about 6 ns after P1 opens, in the
non-overlap gap, and D has settled before P2 closes.

int1_offset depends on its starting point
-----------------------------------------
At slow_cold no seed has a DC operating point, and ngspice falls back to a transient
operating point (100 ns steps over 10 us by default). For two seeds (9 and 28) that
fallback stopped with the same NaN as above, and the other 38 read 0.37 to 0.47 mV.
The bench now sets the fallback to 1 ns steps over 20 us. All 40 seeds then run and
read -0.064 to +0.042 mV (int1_offset at slow_cold, schematic, 3 sigma figure 0.098 mV).
The earlier figure was therefore mostly drift from a start that had not settled, which
the first reading, one clock after RST, did not remove. A bench that settles for
longer before it counts would not depend on the start, but its CPU budget does not
allow that yet.

CPU time of the benches
-----------------------
One run of each bench at the typical corner (``time signoff sim signoff/papsd2.toml
BENCH --corner typ``, user plus system time of ngspice, one thread). mod and int1_offset
were timed again after their breakpoints were added, in the runs named in the table:

.. list-table::
   :header-rows: 1

   * - bench
     - CPU time
   * - mod
     - about 28 min a run (111 min 49 s for the four corners of ``signoff sim ... mod``;
       26 min 18 s at typ before the breakpoints)
   * - int1_offset
     - 93 s a sample (62 min 20 s for the 40 slow_cold samples; 46 s at typ before the
       breakpoints)
   * - comp
     - 69 s
   * - int2_sign
     - 61 s
   * - int1_settle
     - 44 s
   * - ota1_loop
     - 33 s
   * - cmfb
     - 25 s
   * - noise
     - 21 s
   * - ota1_ac
     - 17 s
   * - ota2_loop
     - 13 s
   * - clkgen
     - 13 s
   * - bias
     - 6 s
   * - switch
     - 2 s

mod misses its budget of 10 core-minutes by a factor of 2.8 and int1_offset its 0.5
core-minute a sample by 3.1, and a whole CI run took 37 minutes before the breakpoints
against an aim of 30. The clock generator alone costs 2.2 s a clock at slow_cold
(400 us run), about 40% of the modulator's 5.7 s, because each phase edge passes
through a chain of gates and two RC delays and every edge sets its own fine time
steps (about 800 accepted points a clock). A shorter edge chain is the next step.
A mod run with reltol 1e-3 instead of 1e-4 went a little under twice as fast, but at
slow_hot it stopped with "time step too small" at 476 us even with the breakpoints, so
the benches keep 1e-4.

Floating CINT plate near 0 V at the w1 peak
-------------------------------------------
Cause: in P1 OTA1 returns OUT to VCM while CINT floats, so the summing-side plate follows
to VCMI - w1/2. With w1 held near its peak, int1_leak read -0.012 V on that plate at
fast_hot and -0.032 V at typ, where the reset and transfer switches leak below threshold.
The input-referred loss was 13.3 mV per clock at fast_hot, 0.46 at typ, 0.35 at slow_hot
and 0.04 at slow_cold (int1_leak at the four corners, schematic, before the fix).
Fix: a transmission gate (MONP, MONN) from CINT's output plate to OUT, closed in P2 and
opening after P2E, so both plates float in P1 at their P2 voltages (VCMI and
VCM +- w1/2), with the reset switch across the two plates. After it, the lowest plate
reads 0.228 V and the loss 0.051 mV per clock at fast_hot (0.107 V and 0.0004 mV at
slow_cold). Raising VCMI to about 0.45 V was rejected, because at slow_cold the summing
switch rose from 0.29 to 2.10 kOhm and the CS path to 3.43 kOhm, over its 2.5 kOhm row
(switch bench with VCMI forced to 0.40 to 0.50 V).

Floating CINT pair driven past the rails by the output switch
-------------------------------------------------------------
Cause: with both plates floating, the pair had only junction and wiring capacitance to
ground, and the channel charge of a 48 um output switch at P2's fall moved it by +0.31 V
on the P side and -0.26 V on the N side at fast_hot. The output plate reached 1.329 V on
a 1.32 V supply, where the PMOS drain junction conducts.
Fix: a 1 pF cap_cmim unit (CPAIRP, CPAIRN) from the summing-side plate to VSS, and the
switch narrowed to 36 um, which still gives 0.64 kOhm at slow_cold. The capacitor sits on
the summing-side plate so that OTA1 does not drive it in P2. The kick moves the pair as a
whole and leaves CINT's charge alone, so it is not integrated.

Settling cost of the floating pair
----------------------------------
The output switch sits in OTA1's feedback loop. int1_settle went from 827.9 to 872.4 ns
at slow_cold and from 1033.6 to 1058.2 ns at slow_hot, and ota1_loop's P2 crossover fell
from 3.06 to 2.71 MHz at slow_hot, with OTA1 as it stood before its rework (schematic).
Without the pair capacitor slow_cold read 848.3 ns, and with a 72 um switch 901.0 ns, so
about half the cost is the pair capacitor and a wider switch makes it worse.

OUT kicked in the non-overlap gap
---------------------------------
Between P2E and P1, OTA1 has no feedback path, and the output switch's channel charge
moves OUT down to 0.081 V at slow_cold. OUT is a driven node and holds no integrator
charge there, so int1_leak judges its rows while P1 or P2 is high and prints the gap
extremes on a line of their own.

Common-mode loop bench
----------------------
ngspice reads ``$name[...]`` as a list index, so ``alter @ibrk$ota[acmag]`` set the DC
value of the injection source to 1 A, and ``alter @$source[pulse]`` did nothing, which
left the phases unparked when the operating point fell back to a transient one. The
cm_loop deck writes ``{$name}``. A servo gated by frequency made ngspice redo the
operating point at every AC point, so the servos are ungated at a gain of 1e6. A servo
ten times weaker moved the margins by under 0.5 degree at typ but missed the output
common mode by up to 61 mV at slow_hot.

OTA1's first-stage common-mode loop
-----------------------------------
Cause: the loop that holds QP and QN (R1 and R2 to GP and GN, the pairs M21 to M24, TOP,
the top sources M4 and M5, the folds) lies inside the ota1 leaf, so cm_loop can't cut it
as it cuts CMC. Blackman's relation at the common mode of QP and QN, with TOP held through
1 F to a source at its operating point, read a loop gain of -0.86 in the P1 park at typ.
ngspice falls back to a transient operating point there, and the held run's QP and QN
moved by 0.52 V. A 1 mOhm hold to a source at exactly TOP's operating point moved them as
far, and by 0.16 V in the P2 park at slow_hot.
Fix: cm_loop injects a common-mode current at GP and GN and, in a second run, at TOP. The
impedance with TOP held is the superposition of the two runs, so every run has the one
operating point, and the loop gain is -vtop,a vport,b / (vport,a vtop,b) (a for the run at
the port, b for the run at TOP). The port is GP and GN because it agrees best with a
double injection at a cut of TOP (a scratch copy of ota1 with the gates of M4 and M5 on a
net of their own, series and shunt injection as at CMC). With GP and GN held, that cut's
loop gain stays under 0.013 at every frequency (P2 park, typ), so the return ratio with
the port shorted is near zero, as the relation needs. Phase margins of the three methods
(``signoff sim`` of a scratch configuration on the schematic, 2026-12-25):

.. list-table::
   :header-rows: 1

   * - corner
     - park
     - QP/QN (deg)
     - GP/GN (deg)
     - cut at TOP (deg)
   * - typ
     - P2 transfer
     - 124.8
     - 118.1
     - 116.5
   * - typ
     - P1 unity gain
     - 112.5
     - 107.1
     - 105.0
   * - slow_cold
     - P2 transfer
     - 110.8
     - 107.3
     - 106.5
   * - slow_cold
     - P1 unity gain
     - 99.3
     - 96.6
     - 95.4
   * - slow_hot
     - P2 transfer
     - 118.5
     - 115.5
     - 114.9
   * - slow_hot
     - P1 unity gain
     - 107.4
     - 104.8
     - 103.6
   * - fast_hot
     - P2 transfer
     - 130.0
     - 121.5
     - 119.5
   * - fast_hot
     - P1 unity gain
     - 116.2
     - 109.8
     - 107.5

GP/GN reads 0.6 to 2.3 degrees above the cut and QP/QN 3.6 to 10.5 above it. The probed
nets keep their names through an extraction: the merged netlist of the previous drawing of
ota1 (``make netlists layout merged`` on 10e9776) has tail, fp, fn, gp and gn as in its
schematic. The redrawn ota1 has not been extracted yet.

Cascode bias that did not track the OTA devices
-----------------------------------------------
Cause: VBPC and VBNC were drops across rhigh resistors, a fixed multiple of the core's
delta-VGS, so the cascodes starved at slow_hot and fast_hot. A small-W/L diode and then a
self-cascode composite for both device types were tried next. With the rhigh core resistor
the unit current ran from 1.1 to 5.1 uA over the corners, the composite's long device went
into moderate inversion, and the sink VDS spread from about 0.10 V at slow_cold to 0.49 V
at fast_hot against the 0.09 to 0.155 V that the sinks need.
Fix: the core resistor is rppd (unit current about 1.8 to 4.3 uA). VBNC is a copy of the
NMOS cascode stacked on a sink diode at twice the unit density, with its source at the
sinks' own VDS, so the body bias matches. VBPC is a self-cascode whose upper device copies
the PMOS cascode at its own density and body. The NMOS margin falls with temperature and
the PMOS margin rises, and the top sources and the VBP replica were made twice as wide to
lower their VDSAT at slow_cold. The narrowest PMOS window is at 1.08 V, where the worst
margin is 55 mV (ota1_ac and ota1_loop at slow_cold, schematic).

OTA1 gain lost to the current split
-----------------------------------
Cause: raising OTA1's fold current from 7 to 13 units, so that the top sources carry the
whole tail, cut the output resistance to about 1 MOhm. The sg13_lv NMOS has a gds/Id of
0.5 to 0.66 per volt at L = 2 to 4 um and VDS near 0.3 V, so the NMOS cascode alone gains
about 27, and OTA1 read 51 to 55 dB.
Fix: each NMOS cascode has a one-transistor booster (an NMOS at twice the unit density,
which also sets the sink VDS, with a PMOS unit load). OTA1 then reads 60.9 to 68.8 dB.
Sinks at L = 4 um were tried for output resistance first and put about 12 pF of gate on
CMC against the CMFB's 0.5 pF sense capacitors: the output common mode drifted by up to
60 mV after each transfer and int1_settle went to 1162 to 2049 ns, so the sinks stay at
L = 2 um.

Booster doublet in the settling window
--------------------------------------
Cause: with single-unit boosters the last 2 per mil of the int1 step crept with a time
constant of about 0.4 us. slow_hot settled at 741 ns, and a halved tail settled faster
(708 ns), so the half-tail fault could not be caught.
Fix: two-unit boosters. slow_hot settles at 581 ns and the half-tail fault reads 1084 ns
(int1_settle at slow_hot, schematic, before the floating CINT pair was merged).

Transient operating point of int1_settle at slow_cold
-----------------------------------------------------
With the reworked core and the floating CINT pair, int1_settle at slow_cold stopped in
ngspice's transient operating-point fallback ("Transient op failed, timestep too small"),
as int1_offset had before. The bench now sets the same fallback (1 ns steps over 20 us),
and slow_cold settles in 587.8 ns (``signoff sim signoff/papsd2.toml int1_settle --corner
slow_cold``, schematic).

Schmitt-trigger receivers in the clock generator
------------------------------------------------
Cause: a six-transistor Schmitt trigger trips where its stacked devices turn on, so its
falling trip point moved from 0.37 VDD at slow_cold to 0.49 VDD at fast_hot, while the
L = 0.5 um inverter stays at 0.40 to 0.41 VDD. On top of the RC, which itself moves about
1.45 times over the corners, the early opening spread from 4.7 to 9.4 ns (6.0 to 12.8 ns
with a weaker PMOS stack). The receivers did not cut the time points either.
Fix: the long-L inverter receivers stay, and stages were removed instead (next note).

Where the time points of a clock go
-----------------------------------
At reltol 1e-4 the accepted points come in bursts at the seven edge events of a clock
(two clock edges, early phase off, late phase off, next phase on, and the strobe), each
about 45 points within 1 ns while a gate chain and its drivers flip and about 40 more over
the next 5 ns. About 190 more a clock come from the 10 ns maximum step between events. The
slow RC ramps cost little. About 94% of the analysis time is matrix load, that is PSP103
evaluation through OSDI, so every transistor costs at every point, and clkgen held 106 of
the modulator's 254 transistors.
Fix: the early RC is driven straight from the phase-start NOR and the non-overlap RC from
the loaded PxB line, and LAT comes from a receiver on a tap at 0.3 of the non-overlap
resistor through a NOR3 of that receiver, CLK and RST, in place of its chain of
L = 2 um inverters. clkgen has 80 transistors. clkgen alone (30 clocks, no breakpoints,
typ) went from 60.1 s and 838 points a clock to 43.1 s and 748.

Modulator transient still needs breakpoints
-------------------------------------------
With the new clkgen and no breakpoints, mod stopped with "time step too small" at typ at
205.04 us, 1 ns after a falling clock edge, and at slow_cold at 87.75 us, 8 ns after a
rising edge where the early RC trips. The breakpoints therefore stay, in one include file
(bench/clock_breaks.inc) that every bench running clkgen uses. They add about 36% of the
time points of a mod run.

DOUT load fought the comparator
-------------------------------
Cause: sg13g2_buf_1's ports are X A VDD VSS, and the mod bench tied DOUT to X on the IP's
own supply, so DOUT low sat near 0.18 V and most of the recorded 233 uW was the fight.
Fix: the buffer is driven by DOUT in the kit's port order, on a supply of its own, and the
standard cells come in through $PDK_ROOT in the configuration. power_uw at typ fell to
141.7 uW with the core as it stood then (mod at typ, schematic), and DOUT's worst levels
are project rows.

Unsettled operating point at OTA2's P1-transfer park
----------------------------------------------------
Cause: in the parked P1 transfer each OTA2 summing node is held only through a 1 TOhm
servo, so the output difference is set by the open-loop gain acting on leakage and
settles with a time constant near CINT A / G, about 1 ms at slow_cold. There the DC
operating point fails, and ngspice's 10 us transient fallback left -0.21 V of output
difference, which put cascode XM6 19.4 mV in triode, so ota2_loop printed no phase margin
for that configuration. An 8 ms transient operating point gives the true point: -4.5 mV
of output difference and 58.6 mV of margin. The same fallback refused OTA2's P1 transfer
in cm_loop at slow_cold and slow_hot. ngspice also recomputes the operating point for each
ac analysis, so the loop gain was first read at another point than the one checked
(126.3 deg at 8.1 MHz against 115.9 deg at 6.9 MHz).
Fix: the summing-node holds take a differential share that servos the output difference
to its value at the end of the clocked transient (1 uS in ota2_loop, 10 uS in cm_loop),
both benches print nothing for OTA2 when that value is missed by 20 mV, and the ota2_loop
parks use a 100 us transient fallback. OTA2 then reads 58.6 mV at slow_cold, and cm_loop
prints all 16 configurations.

Crossings of the specification's ranges
---------------------------------------
Each block's shortest bench was run once at the crossings of the supply, temperature and
passive ranges with ``make crossings`` (``signoff sim sweeps/crossings.toml ...``,
schematic leaves, 2026-12-24, after the divider-tap cascode bias below). slow_cold is the
specification's own corner. bcs and wcs name the resistor and capacitor corners.

.. list-table::
   :header-rows: 1

   * - crossing
     - process, supply, temperature, passives
     - result
   * - slow_cold
     - ss, 1.08 V, -40 C, wcs
     - every bench met (OTA1 69.1 dB, saturation 113.3 mV, int1_settle 561.5 ns)
   * - fast_hot_low
     - ff, 1.08 V, 85 C, bcs
     - int1_settle 3036.1 ns against 954 (margin_ns -2101.4); every other bench met (OTA1 61.4 dB, saturation 80.2 mV, OTA2 79.3 mV and 94.0 deg)
   * - slow_bcs_cold
     - ss, 1.08 V, -40 C, bcs
     - every bench met (OTA1 68.2 dB, int1_settle 408.2 ns)
   * - slow_bcs_hot
     - ss, 1.08 V, 85 C, bcs
     - every bench met (OTA1 62.1 dB, saturation 69.5 mV, OTA2 69.3 mV, int1_settle 807.5 ns)
   * - fast_wcs_hot
     - ff, 1.32 V, 85 C, wcs
     - every bench met (OTA1 65.9 dB, int1_settle 672.9 ns)
   * - fast_wcs_cold
     - ff, 1.32 V, -40 C, wcs
     - every bench met (OTA1 70.7 dB, int1_settle 334.4 ns)

Before the divider taps, fast_hot_low put the PMOS cascodes of both OTAs in triode (-10.4
and -27.9 mV) and slow_bcs_hot gave OTA1 56.5 dB with 26.7 mV of margin. The remaining
miss is a swing limit, not a bias one. After the step OTA1's high output sits at 0.853 V,
which leaves 0.227 V for the PMOS top source and cascode against their 0.364 V of VDSAT
at ff and 85 C, so OTA1's gain at 0.6 V swing is 28.7 dB. The held output then droops by
about 0.08 mV/us over the 10 us hold (summing-node leakage at ff and 85 C, amplified by
the low gain), and the last crossing of the 0.58 mV band comes at 3036 ns. It stays in
signoff/pending as crossing_fast_hot_low.

With the two-stage OTA1 and the reset steering, the same benches were run again with
``signoff sim sweeps/crossings.toml bias ota1_ac ota2_loop cmfb switch int2_sign comp clkgen
int1_settle --corner slow_cold,fast_hot_low,slow_bcs_cold,slow_bcs_hot,fast_wcs_hot,fast_wcs_cold``
(merged extracted leaves, 2026-12-25, the command that ``make crossings`` runs):

.. list-table::
   :header-rows: 1

   * - crossing
     - result
   * - slow_cold
     - every bench met (OTA1 89.7 dB at rest, 88.5 dB at 0.6 V, int1_settle 477.1 ns)
   * - fast_hot_low
     - int1_settle 3644.1 ns against 954 (margin_ns -2709.4); every other bench met (OTA1 82.2 and 80.8 dB, stage margin 78.2 mV, output margin 102.2 mV, smallest OTA1 margin 65.0 mV)
   * - slow_bcs_cold
     - every bench met (OTA1 89.0 dB, int1_settle 391.4 ns)
   * - slow_bcs_hot
     - every bench met (OTA1 83.5 and 82.2 dB, output margin 100.5 mV, stage margin 66.1 mV, int1_settle 369.3 ns)
   * - fast_wcs_hot
     - every bench met (OTA1 84.0 dB, int1_settle 422.6 ns)
   * - fast_wcs_cold
     - every bench met (OTA1 91.2 dB, int1_settle 392.2 ns)

At fast_hot_low OTA1 is within 1 mV of the step's end 300 ns after P2 rises, and then the
held output drifts by -0.095 mV/us over the 10 us hold, from the leakage of the off
switches at ff and 85 C. The band is placed around the value reached at the end of the
hold, so the last entry comes late; against a line through the drift the step is within
0.1% at 270.8 ns. With the X-OUT PMOS at L = 1 um the figure read 4375.5 ns, and with the
reset switch at 2u/2u 4261.0 ns (both schematic), so neither is the leak. It stays in
signoff/pending as crossing_fast_hot_low.

Cascode bias split by temperature instead of by supply
-------------------------------------------------------
Cause: VBPC came from a self-cascode whose long lower device gives a VGS difference that
rises about 1.9 times from -40 to 85 C, while the top sources' VDSAT rises 1.6 times, so
the PMOS window at 1.08 V (0.32 V cold, 0.18 V hot) was split wrongly at the hot end.
Diodes of low density (W 0.15 to 2 um, L 0.3 to 12 um) and self-cascodes with other lower
devices all showed a hot-to-cold ratio of 1.7 to 1.95, because the low-density device runs
in moderate inversion; the best balanced worst margin among them was about 55 mV. A
replica of the top source driven from VBP latched into triode through the VBP generator.
The centred top-source VSD is close to a fixed share of the supply (0.257 VDD for the PMOS
stack and 0.245 VDD for the NMOS stack) at every temperature.
Fix: an rppd divider of eight 50 kOhm segments (2.9 uA at 1.2 V) sets a tap two segments
below VDD and one two segments above VSS. VBPC is a PMOS replica of the OTA cascode at its
own density and body bias with its source on the upper tap, and VBNC an NMOS cascode
replica at half the OTA density on the lower tap. This departs from the review's proposed
fix (a margin from a VGS difference): the replica still sets the cascode's VGS at the OTA
density, and the margin is a share of the supply. Worst saturation margin over the four
corners and six crossings: 69.5 mV (OTA1) and 69.3 mV (OTA2), both at slow_bcs_hot. The
supply divider adds 2.95 uA at typ.

Loop benches parked before the output common mode settled
----------------------------------------------------------
Cause: CMC floats in the DC operating point, so the clocked transient can start with the
output common mode near a rail, and the switched-capacitor CMFB keeps about 0.7 of its
error each clock. After 10 clocks OTA2 at slow_bcs_hot and OTA1 at fast_hot (extracted)
were still 20.7 and 21.2 mV from VCM, and the benches refused their figures. The cmfb bench
reads 0.6 to 2.6 mV of steady error at the same corners.
Fix: ota1_loop, ota2_loop and cm_loop run 20 clocks (38.1 us) before the park.

Device probes on a drawn cell
-----------------------------
Cause: the extraction names each finger as its own device (X0, X1, ...), so the benches'
per-device saturation probes (@n.xamp.xota.xm1...[vsat]) named devices that no longer
exist, and ngspice voided the runs of ota1_ac, ota1_loop and cm_loop.
Fix: each operating point writes ngspice's device table (``show n : vsat vgs ids``), and
tools/saturation.py takes the smallest margin over the devices under the block's instance
path, leaving out dummies (gate on source). On the extracted ota1 it reads 164 working
fingers, the schematic's total. cm_loop and noise no longer gate on saturation.

Via regions under 0.2 um gave no cut
------------------------------------
Cause: the int1 level first drew its via3 regions 0.19 um square, the cut's own size.
Magic's GDS output places cuts inside the drawn region less a border, so no cut came out:
Magic's own extraction connected the routes, while the GDS that signoff judges left the
cmfb open (LVS: 69 nets against 53). A via drawn on top of the cmfb's own via at its pin,
0.15 um off centre, merged into one 0.19 by 0.34 um cut (V3.a).
Fix: every via region is 0.2 um, and routes end on the cmfb's Metal4 at its top pins
without a second via.

A cell redrawn over its old file
--------------------------------
Cause: ``load`` reads a cell from build/layout if it is there, so a second run of the
script painted over the first run's int1 and kept its shapes.
Fix: the Makefile empties build/layout before each run, and the int1 level starts with
``cellname create``.

Generator details at minimum size
---------------------------------
At w = 0.5 um and l = 0.13 um the generator's via1 on gate and stripe came within 0.19 um
on Metal2 (M2.b), ``full_metal 1`` kept guard-ring Metal1 that shorted the gates to the
rails, and a gate contact on one side moved the ring within 0.3 um of the gate (pSD.j).
cmfb's switches draw their own vias at the stripe centres, use ``full_metal 0`` and gate
contacts on both sides, with the unused contact widened to 0.6 x 0.17 um (M1.d). In
int1_sw every generator gate pad (0.28 x 0.29 um) was under the Metal2 minimum area
(M2.d, 104 errors) and is extended to 0.28 x 0.59 um. In int1_sw the D and DB lines first
stopped short of their port stubs, which LVS showed as unmatched gates.

Summing-node wiring and the lane order of int1_sw
-------------------------------------------------
The first int1_sw put 445 and 453 fF on SP and SN against a 40 fF estimate, because every
top-plate track ran the full array width. Starting each track at its first tab brought
this to 378 and 381 fF, and ordering the trunks IP, SP, SN, IN made SP-IN and SN-IP equal
(41.5 and 41.1 fF). Two mirrored orders of the Metal4 lane tracks (XP and XN within 1%)
made int1_settle at slow_hot read 1011 ns, while slow_cold stayed near 610 ns: the error
reached 0.002 mV about 0.65 us after P2 rose, climbed back to 0.66 mV at 0.8 to 1.0 us and
decayed with about 0.3 us. The order AP AN RP RN XP XN JP JN VSS, kept, gives 630.9 ns
(int1_sw extracted, ota1 schematic, old bias) with XP and XN at 219.1 and 202.1 fF. The
source of that slow tail was not found, so int1_settle is sensitive to tens of fF on X.

Gate area counted as wiring
---------------------------
The kit's Magic extraction counts gate area and perimeter as poly over substrate, which
puts 89 fF on CMC and 28 fF on each OTA input to VSS. It is left as extracted.

CPU time after the clock generator rework
-----------------------------------------
User time of ngspice, one thread (``/usr/bin/time signoff sim signoff/papsd2.toml
BENCH``, schematic):

.. list-table::
   :header-rows: 1

   * - bench
     - CPU time
   * - mod
     - 1264 s at typ, 1441 s slow_cold, 1401 s slow_hot, 1336 s fast_hot (core before the
       rework; about 28 min a run before the clock generator change)
   * - int1_offset
     - 37 s a sample at typ, 75 s at slow_cold (93 s before)
   * - int1_settle
     - 216 to 243 s for the four corners
   * - cm_loop
     - 190 to 230 s for the four corners
   * - int1_leak
     - 233 s for the four corners
   * - ota1_loop
     - 136 to 154 s for the four corners
   * - cmfb
     - 106 to 117 s for the four corners
   * - ota1_ac
     - 90 s for the four corners
   * - noise
     - 79 s for the four corners
   * - ota2_loop
     - 59 to 63 s for the four corners
   * - clkgen
     - 33 s for the four corners (45 s before)
   * - bias
     - 24 s for the four corners

mod still misses its 10-minute budget, which stands in signoff/pending as cpu_mod.

CPU time with the drawn leaves
------------------------------
With ota1, cmfb and int1_sw extracted, one mod run took 53 min at typ, 48 at slow_cold,
47 at slow_hot and 50 at fast_hot (wall time of each single-threaded run in the sign-off
run ``make test`` of 2026-12-24, with the four corners running side by side). The
extraction gives every finger its own PSP instance (164 working fingers and their dummies
in ota1 against 15 devices in its schematic), and the device evaluations set the time.
The loop benches also run 20 clocks instead of 10. The whole .ci/run took about 90
minutes against its 45. The fingers were then merged (merged fingers, below).

Planted faults on drawn cells
-----------------------------
Cause: four of the five planted faults of the modulator stopped catching in the sign-off
run of 2026-12-24. xout_pmos_gate, jout_pmos_gate and fault_half_tail patch the leaf
schematics, which the benches no longer simulate once the leaf is drawn. fault_vbcm_open
left ota1_ac without its device table, because the table was written only at an accepted
operating point, so the saturation script stopped the run instead of the row failing.
Fix: ota1_ac, ota1_loop and ota2_loop write the table at every operating point.
A fault drawn in the layout alone no longer reaches a bench either: papsd2 simulates the
leaves from the merged netlists (next note), and signoff refuses a netlist that does not
match the cell's schematic, as it should. xout_pmos_gate, jout_pmos_gate and
fault_half_tail therefore make their slip in the leaf schematic and in layout/int1.tcl
alike (build ``make netlists layout merged``), the way a slip drawn from a wrong schematic
passes LVS. On patched copies (``signoff sim signoff/papsd2.toml BENCH --corner ...``):
xout_ron 144.8 kOhm at slow_cold, int1_plate_min 0.011 V at fast_hot and int1_settle
967.4 ns at slow_hot, each against its row. Because int1_sw draws each switch row and its
mirror from one list, the two gate faults put both halves on the wrong phase.

Merged fingers in the simulated leaves
--------------------------------------
Magic's netlist of a drawn leaf has one transistor a finger, and a shorted dummy a
finger too. ``make merged`` extracts ota1, cmfb and int1_sw (``signoff extract
layout/leaves.toml``, which matches each against its schematic first) and
tools/merge_fingers.py joins the fingers that share gate, bulk, model, length, finger
width and the pair of source and drain nets into one device with the summed width, ng
fingers and the summed junction areas. It drops transistors with drain, gate and source on
one net and capacitor units with both plates on one net. Every wiring capacitor is
kept. signoff/papsd2.toml names the results as the leaves' extraction, and signoff
matches each against the schematic before a bench runs. ota1 goes from 188 transistors
to 15, int1_sw from 52 to 30 (and 34 dummy capacitor units), cmfb stays at 12. The
two-stage ota1 goes from 193 transistors to its schematic's 33, with 34 shorted dummies
dropped. Resistors and MIM capacitors pass through unchanged, so R1 and R2 are simulated
as their three drawn 50 um segments and R5 to R9 as ten 18.5 um segments, each segment
with its own contact ends. LVS merges the segments in series.

Against Magic's own netlist (``signoff sim`` of 2026-12-25, extracted leaves): ota1_ac at
typ reads the same gain (66.90 dB) and gbw_mhz 7.676 against 7.661; mod at typ gives the
same 166 ones and 220.6 uW. int1_settle moves from 698.3 to 671.7 ns at typ, from 749.3
to 741.5 ns at slow_hot and from 594.3 to 591.7 ns at slow_cold. The typ shift comes from
dropping ota1's shorted dummies alone (Magic's netlist without them gives 672.3 ns, the
merged one with them 698.3 ns), and those devices carry no current and see no voltage.
The figure therefore moves by about 4% with a change of the integration steps, which
fits the slow tail near the 0.1% band described under the lane order of int1_sw.

One mod run at typ then took about 28 CPU minutes (33.6 minutes of wall time with
the machine loaded beyond its 8 cores by a CI run), against the 10 of the plan's budget.
In the first sign-off run of 2026-12-25 (e8e6867, other simulations on the machine during
its first half) the four mod runs took 29 to 31 minutes each, and the whole .ci/run 3284
s, of which int1's configuration took 4 minutes and papsd2's faults 4 minutes. papsd2
takes its benches in the order of the specification's rows, so mod starts only after the
80 samples of int1_offset, 16 minutes into that run. ``make
signoff`` now starts both configurations at once, each into its own log in build/logs,
so that int1's runs share the cores with papsd2's first benches instead of delaying
them. The next sign-off run (936615c, one other simulation on the machine) took 2713 s,
with mod starting 15 minutes in and taking 26 minutes at each corner.
The leaves are now near their schematic cost, and what remains is the modulator's own
(21 to 24 CPU minutes on the schematic), so cpu_mod stays in signoff/pending.


OTA1 gain at full swing
-----------------------
The model loses most of its SNDR to OTA1's gain at 0.6 V differential output (36.8 dB at
typ, 25.7 dB at slow_hot against 63.5 dB at rest), because w1 reaches 0.59 V at -4 dBFS
and the lost charge is odd in w1 (HD3). The device tables of ota1_ac at its two swing
points (a scratch copy of the deck that writes ``show n : vds vsat vgs ids`` there, run
with ``signoff sim`` at slow_hot and typ on the merged extracted ota1 on 2026-12-25) show
where the stack runs out. At +-0.3 V per side at slow_hot, OUTN sits near 0.24 V, the
one-transistor boosters hold the sinks' drains at about 0.24 V, and the NMOS cascode M9
is left with 8 mV (VDS - VDSAT -0.44 V). OUTP sits near 0.84 V, the top source M4 keeps
0.19 V (19 mV above its VDSAT) and the PMOS cascode M6 0.05 V (-0.16 V). Already at
+-0.15 V per side M9 and M6 are out of saturation at slow_hot (-55 and -32 mV).

Shortening both cascodes to L = 0.5 um at the same width (schematic ota1 in a scratch
configuration) moved gain_db_swing_600 from 25.7 to 26.0 dB at slow_hot and cost 2.2 dB
at rest, because the sinks' drains stay where the boosters put them and the top sources
keep their own VDSAT of about 0.17 V. The output branches need about half of that
VDSAT on each of the four devices (lower current density), and the NMOS cascodes a gate
drive that lets the sinks' drains sit near 0.12 V, which the one-transistor booster,
whose threshold sets that node, cannot give.
Fix: OTA1 is two-stage (next notes and the sizing section at the end). At slow_hot
ota1_ac now reads 84.0 dB at rest, 83.8 dB at 0.3 V and 82.8 dB at 0.6 V differential
output, and the model bench 77.4 dB SNDR (schematic, ``signoff sim signoff/papsd2.toml
ota1_ac model --corner slow_hot --schematic`` of 2026-12-25).

Driver gate too close to VDD for the first stage's PMOS stack
-------------------------------------------------------------
Cause: the first stage's outputs sit at the PMOS drivers' gate level, VDD less the
drivers' VSG. A driver sized for a VDSAT near 0.14 V at slow_hot (so that it keeps 0.1 V
at 0.3 V above VCM on 1.08 V) runs in weak inversion, and at fast_hot its VSG is only
0.30 to 0.33 V. The top source and the folded cascode above QP need two weak-inversion
VDSATs (0.125 V each at 85 C) plus 50 mV each, 0.35 V. Device tables over L = 0.3 to 4 um
(a scratch deck at each corner) gave the same VSG at equal VDSAT for every length, and the
bias's current rises only 1.6 times from slow_hot to fast_hot, where 2.7 times was needed.
An NMOS driver is worse, at 0.1 to 0.2 V of VGS at fast_hot.
Fix: the driver gates GP and GN sit one resistor drop above QP and QN (R1 and R2, 75 kOhm
of rppd fed by one VBP unit each). The drop is a bias current times an rppd resistor, so
it grows with temperature and on the fast process (0.10 V at slow_cold, 0.16 V at
slow_hot, 0.21 V at fast_hot), which is where the stack needs it, while slow_cold, where
QP has the least room below it, gets the least. The PMOS cascodes' gate CASC is a cascode
replica hung from a tap at one fifth of VDD, so the top sources keep 0.19 to 0.21 VDD at
every corner.

Pole of the level-shift resistor in the P1 loop
-----------------------------------------------
Cause: R1 and R2 lie between the first stage's high-impedance outputs and the Miller node,
and with the 0.15 pF on QP they put a pole near the P1 crossover. With R1 at 75 kOhm the
P1 margin fell from 66.3 to 63.4 deg at fast_hot (ota1_loop, schematic).
Fix: C1 and C2, 1 pF across R1 and R2, which leave a doublet of a few per cent well below
the crossover. P1 then read 79.8 deg at fast_hot with the same compensation, and
int1_settle did not slow down.

Output common mode set by mismatched mirrors
---------------------------------------------
Cause: the switched-capacitor CMFB settles with OUT's common mode off VCM by CMC less
its reference. With the reference on VBN the output sinks at CMC had to carry the drivers'
current at a density set by VBN's diode, 0.3 uA/um, which left them a VDSAT of 0.147 V at
slow_hot, and sinks wide enough for the swing put CMC 20 to 40 mV below VBN. A split
sink, part on VBN and part on CMC, latched the output low in ota1_ac at every corner:
with the driver weak the fixed part held OUT at 0.03 V, the input common mode followed it
through the feedback, and the tail starved.
Fix: every sink is on CMC, and OTA1 hands the CMFB its own reference VBCM, the gate of a
sink replica (M31) under one driver finger on each gate (M29, M30). The replica runs at
a lower VDS than the sinks, which carry more at the same gate, so M31 is 3 of the sinks'
15 fingers rather than 1.9. The common-mode error in ota1_ac is then +1, +2, +3 and -1 mV
at typ, slow_cold, slow_hot and fast_hot (schematic), and the cmfb bench reads 0.2 to
2.4 mV.

First-stage common-mode loop off its reference
----------------------------------------------
Cause: the two pairs that compare GP and GN with GREF had their sensing drains on VDD and
their reference drains on the diode TOP, 0.4 V lower. With the NMOS output resistance of
this process the sensing side carried 30% more at equal gate voltage, so GP settled
19 mV from GREF and the drivers drew 1.6 times their design current.
Fix: the sensing drains go to TOPD, a twin of the diode TOP, so both sides see one VDS.
The replica's current source M20 has a cascode (M19), because at GREF it would carry 30%
more than a unit. GP and GN then sit 1 to 12 mV from GREF over the four corners.

Reset held in the clock generator
---------------------------------
Cause: during RST the phases run and MRST shorts CINT, so in P2 OTA1 drives the summing
node through MON, MRST and MINT, about 1.5 kOhm into 16 pF. A park of ota1_loop there read
39 to 59 deg (slow_cold to fast_hot), where the Miller output pole sees the whole load.
Holding the P1 phases in the clock generator while RST is high (CLK through a NOR with
RST) fixed OTA1's configuration but stopped both switched-capacitor CMFBs, which refresh
in P2. From the transient operating point int1's output common mode then sat at 0.023 V
at fast_hot in int1_leak and 0.42 to 0.74 V at the slow corners in int1_settle, and after
RST each refresh removed only a quarter of the error, so the first transfers came out
compressed.
Fix: the clock generator runs during RST as before, and int1_sw steers its own switches:
the X-OUT gates and the summing switches close on P1 or RST, CINT's switches to S and to
OUT on P2 and not RST. OTA1 stays in its P1 unity-gain configuration while CINT is
cleared, and both CMFBs keep refreshing. int2 and the comparator see the same phases as
before.

Hold level of int1_leak
-----------------------
Cause: the bench built w1 with two samples at 140 mV to 0.68 V, on the grounds that the
old OTA1's finite gain leaked it down to the 0.65 V that its rows name. The two-stage
OTA1 holds 0.687 V, and the leak through the floating pair's off switches rises steeply
with w1 (0.127 mV a clock at 0.687 V, 0.092 mV at 0.656 V, fast_hot, schematic).
Fix: two samples at 125 mV build w1 to 0.65 V.

Icarus and the testbenches
--------------------------
Icarus 13 binds a ``parameter string`` only to a literal: overriding the model's PARAMS
with another parameter, by position or by defparam fails with "Unable to bind variable",
and ``-P`` reaches only root parameters and ignores a hierarchical name without a word.
The model's testbench therefore takes its settings as macros (``-DMODEL_PARAMS="path"``).
In the sinc3 testbench, after a task with a string argument had run, ``$isunknown`` on the
outputs returned true for known values; X and Z are detected with a reduction XOR
compared by ``===`` instead. Icarus functions take only input arguments, so the kernel
reference returns -1 for a word it can't predict.

The model's first cut took 25 s of CPU for 2^18 clocks, because Icarus spends about 0.7 us
on each ``$exp`` and the transfer made 12 of them a clock. Each Newton step now shares one
``$exp`` between the error and its derivative, and a run takes 13 to 18 s with the same
bit stream.

The decimator in the stock flow
-------------------------------
The platform's own tracks put 0.48 um on the horizontal layers and 0.42 um on the vertical
ones, against the cells' grid. With tracks of 0.48 um in x and 0.42 um in y on Metal1 to
Metal5 and a layer adjustment of 0.3, pin access found 70 instance patterns instead of
766, and routing took 2.9 CPU minutes instead of 11.4, both without violations. This
version's ``report_worst_slack`` takes no corner, so a final step reloads the routed
database with both Liberty corners, the constraints with their 5% derate and the
extracted parasitics, and reports each corner's worst setup and hold path. The flow's
Liberty script needs its utility script sourced first in that step. Hold at the fast
corner has 0.12 ns of margin, and one set of extraction rules serves both corners.

Block runs for the model
------------------------
ota2_ac (the model's OTA2 table) held its inputs through 1 GOhm, and gate leakage moved
them 84 mV from VCMI at fast_hot, so the deck refused its operating point. Its feedback
now opens to 1 MOhm, which returns 3e-5 of the output at 10 Hz. int2's settling comes
from model_settle.sp, int1_settle's deck with the first P1 after RST held for 5 clocks.
Each settling error is read when P1E or P2E opens, against a line through two late
averages of the held output, because the held output drifts.

int1's step depends on the previous decision
--------------------------------------------
In the agree run at typ (60 mV DC, ``signoff sim signoff/papsd2.toml agree --corner typ``
of 2026-12-25) int1 steps by +262.5 mV for D low after D high, -141.95 mV for D high
after high and -144.8 mV for D high after low, against +260 and -140 mV. The model has no
term for this, so its w2 leaves the transistors' from clock 3, by 54 mV at clock 14, and
a decision differs at clock 15 (w2_err 0.434 V against the row's 0.05 V). With int1's
input fitted to 58.59 mV the loop equations follow the transistors within 1.6 mV over
the 32 clocks. int1_offset reads 0.14 mV at typ, so this is not a plain offset, and the
extracted int1_sw shows no direct coupling from D or DB to S or X. The cause is not
located. In the same deck LAT shows a 0.83 V runt about 0.3 ns wide where RST falls with
CLK at 4 clocks; D did not change at typ, and no other corner was looked at.

Cause: coupling in the drawn int1_sw from CREF's and CINT's output plates to X, which
floats in P2. bench/int1_history.sp (``make history``, which runs ``signoff sim
sweeps/history.toml int1_history --corner typ``, 2026-12-25, extracted leaves) drives int1
and int2 with the clock generator, sets D by a PWL 18 ns after each clock falls, and reads
w1 and the summing node 3 ns before P2E opens, for the sequences 0111, 1011, 0110 and 1100
(1 for D high), which give each step after D high and after D low from start states within
5 mV of each other. It prints step_hh_mv -141.462, step_lh_mv -144.093, step_hl_mv
263.551 and step_ll_mv 260.909, so history_high_mv -2.631 and history_low_mv 2.642 mV.
The product of the previous and the current decision contributes -0.003 mV: the term is
linear in D, and is not an error at twice the signal frequency.

The extracted int1_sw couples XP to rp by 14.1 fF and to rn by 9.5 fF, XN to rn by 15.5
fF, and XP and XN to CINT's output plates jp and jn by 23 to 27 fF. In P2 the CREF plates
move by 0.5 V one way or the other with D, and the CINT plates by the step, while OTA1
holds X, so the charge comes out of CCDS and the summing node settles at an offset that
depends on the current decision (+1.22 to +1.36 mV after a D-low step, -0.80 to -1.11 mV
after a D-high step). w1 as int2 samples it carries the summing node on top of CINT's
voltage, so a step holds the difference of that offset between this clock and the last:
2.33 mV of the 2.63 mV (sum_split_mv). The other 0.3 mV reaches CINT's charge, because
the pair capacitor and the plate capacitance on the summing-side plate still hold the
previous summing-node voltage when P2E closes.

Ruled out on scratch copies of the deck, each against the -2.631 mV: the references and
VCM at 1 mOhm instead of 50 Ohm (-2.632 mV), charge left on CREF's plates (they read
within 0.001 mV when P1E opens in both sequences), CCDS's stored value and OTA1's settling
in P1 (0.000 and -0.025 mV), and direct coupling of D or DB to S or X (0.15 fF at most).
With the X couplings to rp and rn moved to VSS in a copy of the merged netlist the figure
reads +1.639 mV, with those to jp and jn moved too -0.181 mV, and on the leaf schematics
-0.682 mV. A D edge placed over P1's falling edge adds 0.26 mV, which is the bench's
timing, not the circuit's.

Fix: none in the circuit, since nothing is left floating with history and the term is
linear in D. It is a read offset of w1 that depends on y, e(y) with e(low) - e(high) =
2.33 mV, plus 0.3 mV a clock in y[n] - y[n-1] integrated in int1. Equivalently int1's step
is a + b y[n] + c y[n-1] with c = +1.32 mV (y = +1 for D high). The model does not carry
it yet; the fitted coefficients and the replay rows of the next step are where it goes.
A shield on XP and XN against both rp/rn and jp/jn would remove it, and would also move
the DAC step by about 1.3% (D-high steps from -141.5 to about -139 mV).

Its cost in SNDR: a scratch copy of the model (not in the project) with the read offset
0.2 mV - 1.165 mV y on the w1 that int2 takes, and -0.15 mV (y[n] - y[n-1]) on int1's
charge, gives 77.67 dB against 77.88 dB without them, and 77.77 dB with both at ten
times their size, all with tests/cases/model_typ.params for 2^18 clocks
(``tools/run_model.py --params tests/cases/model_typ.params --spectrum``, 2026-12-25). The
differences are the spread of changed decision paths, so the term costs no SNDR that
the model can show.

MIM capacitors larger than the generator allows
-----------------------------------------------
Cause: the kit's Magic generator for cap_cmim stops at 30 um a side, and C3 and C4 are
55 x 55 um. Parallel units can't stand in for them, because the kit's LVS setup compares
the summed area and the summed perimeter of parallel MIM capacitors, each within 1%, and
units that keep the area have a longer perimeter.
Fix: layout/int1.tcl raises the generator's own wmax and lmax to 60 um. The kit's DRC
deck allows up to 5625 um2 a device (MIM.g).

Resistor layers that Magic does not write
-----------------------------------------
Cause: Magic writes rppd and rhigh without EXTBlock (111/0) and rhigh without nSD (7/0),
so KLayout's deck would see neither resistor as drawn (Rppd.d, Rhi.b, Rhi.e).
Fix: the script collects each resistor's poly grown by 0.18 um, writes those rectangles
as EXTBlock, and as nSD for rhigh, into a small GDS cell, and reads it back read-only into
ota1, so Magic copies it into every GDS that it writes, the one that signoff checks
included. The resistors are drawn without guard rings, and around the rhigh divider the
nSD rectangle is the one that Magic's pSD rule gives there (Rhi.b requires them identical).

Gate pads at 0.5 um length
--------------------------
Cause: at l = 0.5 um the generator's gate contacts leave metal2 pads of 0.28 x 0.29 um,
under the metal2 minimum area (M2.d, 146 pads in the drivers, top sources and PMOS
cascodes of the two-stage ota1).
Fix: every gate pad of ota1 is lengthened to 0.28 x 0.59 um away from the channel, as in
int1_sw.

Ring taps beside a device's last stripe
---------------------------------------
Cause: where a row of ota1 ends in a working device rather than a dummy (M16/M17,
M27/M28, M33), the device's last stripe lies 0.54 um from the ring side, and the 0.4 um
pads of the tap's via stack came 0.19 um from the stripe's own via pad (M2.b, M3.b).
Narrower metal2 pads alone left via1 without its metal1 enclosure on the ring (V1.c,
V1.c1), and a tap 0.8 um above the centre of the small M32 came 0.11 um from its ring's
top side (M1.b).
Fix: the taps use pads 0.3 um wide and 0.5 um tall on metal1 and metal2, and M32's tap and
the divider's VDD line sit 0.2 um lower.

Tracks of one via
-----------------
Cause: a metal3 track that only joins a stripe or a gate to a link at the same place is a
0.3 um square, under the metal3 minimum area (M3.d, 8 places in ota1).
Fix: such tracks are drawn 0.5 um tall.

Bias source left off its supply
-------------------------------
Cause: the first LVS of the two-stage ota1 counted 31 nets against 30. M33's ring was
tapped on the side away from its source, and the source stripe's track reached nothing.
Fix: both ring sides of M33 are tapped, the second one on the source stripe's track.

Gate contacts of short multi-finger devices
-------------------------------------------
Cause: at l = 0.13 um the kit's generator gives every finger its own gate contact, and
with two or more fingers their metal1 pads come 0.08 um apart (M1.b, Magic's DRC on a
trial cell of w = 2 um and nf = 2). The steering inverters of int1_sw are the first
multi-finger devices at that length.
Fix: such devices are drawn with the generator's conn_gates, which joins the contacts
into one bar, since every finger of a device shares its gate.

Steering line beside the floating CINT plate
--------------------------------------------
Cause: the reset-steering nets of int1_sw take the heights of band lines that stay clear
of their spans. SUMN first took SP's height, next to JP's line for about 90 um, which
put 3.9 fF between SUMN and JP in the extracted int1_sw. SUMN rises when P1E falls, and
it kicked IP and JP by about 2.5 mV on the p half alone, 0.35 mV across CINT (int1_leak
at typ, merged extracted leaves).
Fix: SUMN takes OUTP's height, and the series nodes of the NOR gates, which stay at VDD
while RST is low, take IP's. JP to SUMN is now 0.65 fF. P2's height is left free, so that
a P2 line can still reach the right switches.

CINT loss read from coupling in P1
----------------------------------
With the merged extracted leaves int1_leak reads cint_loss_mv 1.014 at typ, 1.085 at
slow_cold, 0.980 at slow_hot and 0.905 at fast_hot (``signoff sim signoff/papsd2.toml
int1_leak`` on the drawn reset steering), against 0.0041 mV at typ with the schematic
int1_sw and the extracted ota1 and cmfb. The bench reads the voltage across CINT from
50 ns after P1 rises to 2 ns before it falls, while OUT and X are still returning from
w1 to their P1 level (OUTP from 0.808 to 0.639 V between 50 and 200 ns at typ). In the
extracted int1_sw the floating plates couple to them unequally:

.. list-table::
   :header-rows: 1

   * - plate
     - to XP (fF)
     - to XN (fF)
     - to OUT of its half (fF)
     - to AP (fF)
     - to AN (fF)
   * - JP
     - 26.6
     - 11.9
     - 14.3
     - 18.8
     - 7.9
   * - JN
     - 0.8
     - 23.2
     - 14.3
     - 2.6
     - 4.2

The lane order puts JP's lane beside XN's, and JN has no such neighbour, so the two
halves take unequal charge and the voltage across CINT moves by 0.94 mV until OUT has
settled, then by 0.04 mV to the end of P1. Nothing conducts, so IP keeps its charge: w1
fell by 0.9 and 0.3 mV over the hold clocks, against 5.4 and 2.4 mV with the schematic
int1_sw. With the 20 wiring capacitors between the CINT plates and X, OUT and the input
plates taken out of the same netlist (a copy of the typ deck run with ngspice), the bench
reads -0.064 mV. The coupled charge is given back when OUT and X step again in the
next P2, so it is no loss.
Fix: int1_leak reads the drift from 400 ns after P1 rises, after OUT's return (at most
350 ns into P1 in int1_settle), to 2 ns before P1E opens, because the summing switches'
kick on X reaches the drawn plates too, and scales it to the whole time that CINT floats
as before. cint_loss_mv then reads 0.010, 0.014, 0.022 and 0.038 mV at typ, slow_cold,
slow_hot and fast_hot with the merged extracted leaves, and 0.0042 and 0.092 mV at typ
and fast_hot with the schematic leaves, whose junction areas are the wrappers' estimates.

Gate faults after the reset steering
------------------------------------
With the reset steering the X-OUT PMOS takes XOGB and the J-OUT PMOS ONGB. A J-OUT PMOS
on P2 is still a slip that its row sees: int1_plate_min reads 0.048 V at typ and 0.018 V
at fast_hot, and at slow_cold and slow_hot w1 starts the hold at 0.80 and 0.70 V, so
the bench prints nothing. An X-OUT PMOS on P2 conducts in P1 like the good one, because
P2 is low there, and xout_ron read 1.142 kOhm at slow_cold, the clean figure. The X-OUT
fault therefore keeps P1 (xout_ron 91.4, 144.8, 109.0 and 1.2 kOhm at typ, slow_cold,
slow_hot and fast_hot). fault_cascode_bias puts OTA1's M20 on VBNC: ota1_ac refuses its
operating point at typ and slow_hot (output common mode 21.7 and 21.9 mV from VCM), so
the model bench stops before the model runs and sndr gets no value. All figures are from
``signoff sim signoff/papsd2.toml`` on patched copies with the merged extracted leaves.

OTA1 two-stage sizing
---------------------
This section gives the sizing of the two-stage OTA1 on paper and what the benches then
printed. Bench figures are from ``signoff sim signoff/papsd2.toml BENCH --corner
typ,slow_cold,slow_hot,fast_hot --schematic`` of 2026-12-25 (schematic leaves); the
extracted figures are in the README's results table.

Currents at typ, written down before the drawing:

.. list-table::
   :header-rows: 1

   * - branch
     - current
   * - input pair (M1, M2), from the tail M3
     - 2 x 15 uA
   * - top sources M4, M5 (input plus fold)
     - 2 x 25 uA
   * - folded cascodes M6, M7 and sinks M10, M11 (fold plus level shift)
     - 2 x 10 uA and 2 x 12.5 uA
   * - level-shift sources M16, M17
     - 2 x 2.5 uA
   * - drivers M12, M13 and sinks M14, M15
     - 2 x 24 uA
   * - common-mode pairs M21-M26 and replica M18-M20
     - 5.7 uA and 3.2 uA
   * - VBCM replica M29-M31 and CASC divider R5-R9 with M32, M33
     - 3.1 uA and 2.7 uA
   * - OTA1 in all
     - 118 uA, against 125 uA in the plan

Swing at 1.08 V and slow_hot. OUT swings 0.3 V per side about VCM = 0.54 V, so at the
peak each output device has 0.24 V. The driver runs at 0.13 uA/um (VDSAT 0.136 V) and
the sink at 0.16 uA/um on L = 2 um; ota1_ac reads 104.3 and 107 mV above VDSAT there
(row ota1_output_margin, at least 100 mV). The first stage swings only w1 over the output
stage's gain, under 30 mV. VDD less QP is the driver's VSG (0.35 V) plus the level shift
(0.16 V): the top source gets 0.21 V (73 mV above VDSAT), the folded cascode the rest.
QP sits at 0.52 V, which leaves the NMOS cascode and sink 96 and 124 mV.

Stage interface at fast_hot. The driver's VSG falls to 0.27 V and the level shift rises to
0.21 V, so the PMOS stack above QP has 0.48 V: the top source keeps 130 mV above VDSAT
and the cascode 110 mV (stage_margin_mv 113.7 mV; stage_cm_v 0.79 V). At slow_cold the
other side is the tight one: QP at 0.53 V leaves the NMOS stack 150 mV (stage_nmos_margin_mv).

Compensation. C3 and C4 are 4.6 pF Miller capacitors from each driver gate to its output
through R3 and R4 (5 kOhm). gm1 / CC gives 11.1 MHz at typ and 8.3 MHz at slow_hot
(ota1_ac's gbw_mhz with 9 pF on the outputs). In P2 (beta near 0.4) the loop crosses at
3.2 to 6.3 MHz with 88 to 97 deg. In P1 the loop runs at beta = 1 through the X-OUT switch
into CCDS, so the crossover is the GBW itself, 9 to 17 MHz; the zero of R3 lies near 10
MHz and the output pole gm2 / (C_X + C_OUT) above 20 MHz, and P1 reads 82 to 92 deg.
During RST OTA1 is held in its P1 configuration (design note "Reset held in the clock
generator"), so RST adds no configuration. The first stage's common-mode loop crosses at
1.7 to 4.7 MHz with 97 to 122 deg, the switched-capacitor CMFB's at 1.2 to 1.8 MHz with
97 to 103 deg (cm_loop).

Slew and settling. The tail over CC gives 6.6 V/us differential at typ and 3.7 V/us at
slow_cold (tail 16.9 uA there). The falling output is pulled by the sink alone, 24 uA
into CL,eff plus CC, 14.4 pF, 1.7 V/us, so a 0.3 V-per-side step slews for about 180 ns;
at a P2 crossover of 3.4 MHz at slow_hot, 0.1% takes seven time constants, about 330 ns:
about 510 ns in all, against 511.5 ns from int1_settle at slow_hot and 491.2 ns at
slow_cold. OUT returns to its held P1 value within 0.1% of the step 296 to 350 ns into P1,
575 to 714 ns before P1E opens (p1_margin_ns).

Noise. The top sources run in weak inversion for the interface, so their gm adds to the
input pair's: white noise reads 18.5 nV/rtHz at typ and 23.1 at slow_hot, above the 15
nV/rtHz of the plan, and vn_uvrms 8.9 to 11.0 uV against its 15 uV row. The model's SNDR is
set by this noise: 77.9 dB at typ.

A bias slip that the two-stage OTA1 does not pass to SNDR
----------------------------------------------------------
The planted fault fault_cascode_bias is to move the model's sndr below its 70 dB row with
a slip a designer could make in OTA1 or its bias. The model's SNDR depends on OTA1 only
through its gain table (rest, 0.3 V and 0.6 V differential output) and its noise. With
the parameter set that ``make model`` used before this change (OTA noise 6.9 uV, comparator
offset 1 mV, CINT loss 0.076 mV a clock) and OTA2 at 70, 70 and 69 dB, a flat OTA1 gain of
50, 45, 40 or 35 dB gives 79.39 dB each time (``tools/run_model.py --params``, 2026-12-25): a gain that does not change with w1 only moves the loop's pole, and what
costs SNDR is the gain falling at full swing. With two stages, OTA1's gain falls at 0.6 V
only once an output device is deep in triode at 0.3 V per side, and every slip that gets
there first moves OTA1's output common mode past the 20 mV at which ota1_ac refuses its
operating point, so the model bench stops without an SNDR (a crash, which the faults
check does not count). Attempts, each a patched copy of the schematic at slow_hot with
``signoff sim signoff/papsd2.toml BENCH --corner slow_hot --schematic`` (2026-12-25;
ota1_ac reads 84.0, 83.8 and 82.8 dB on the clean schematic there):

.. list-table::
   :header-rows: 1

   * - slip
     - ota1_ac gain at rest, 0.3 V, 0.6 V (dB) and other figures
     - model sndr (dB)
   * - the driver replica's current source M20 on VBNC instead of VBN (the planted patch)
     - operating point refused: output common mode 21.7 mV (typ) and 21.9 mV (slow_hot) from VCM
     - not run (the bench stops)
   * - M20 at 8 units instead of 1 (the output stage at about 8 times its current)
     - 80.5, 80.0, 77.7; output margin 54.3 mV; common mode 17.2 mV from VCM
     - not run; the gain stays flat
   * - M20 at 2 and 4 units
     - 83.9, 83.6, 82.5 and 83.4, 83.0, 81.5
     - not run
   * - the replica M18 at L = 2 um (the current sources' length) or one finger
     - 83.7, 83.3, 82.0 (output margin 83.3 mV) and 83.9, 83.6, 82.4
     - not run
   * - the PMOS cascode replica M32 hung from the second tap (DIV2) instead of TAP
     - 79.5, 79.1, 78.1; stage margin -5.1 mV
     - 77.48
   * - M32 hung from the third tap (DIV3)
     - 58.9, 58.6, 57.7; stage margin -132.9 mV; OTA noise 9.07 uV
     - 77.96

An earlier session's attempts (the PMOS cascode on the wrong tap, the cascode and sink
biases swapped, the level-shift resistor shorted, the Miller capacitors smaller, the
bias cell's cascode outputs from the wrong divider tap, the output sinks at L = 0.13 um, the tail at one unit) likewise left sndr above 70 dB or
refused the operating point. The patch stays planted as the M20 slip, whose operating point ota1_ac
refuses, and stands in signoff/pending as a fault that the sndr row does not catch.
