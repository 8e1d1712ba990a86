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

Whole-modulator transient stops with a time step too small
----------------------------------------------------------
The mod transient stopped at random clocks with "Timestep too small ... trouble with
node vdd". With ngspice's debug output the Newton iterations of the operating point
already show NaN at that node, so a device evaluation that returns NaN is the likely
cause, but the device has not been found. Tolerances (reltol 1e-3 and 1e-4), trap and
gear, gmin, tmax of 2 ns, itl4, rshunt and KLU did not remove the stop, nor did plain
capacitors in place of cap_cmim's series resistor.

Most stops at the typical corner fell within 0.2 ns of the instant where LAT, P2 and
P2E rose together, while the comparator regenerated as the P2 switches closed. LAT now
rises about 6 ns after P1 opens, in the non-overlap gap, so the comparator decides in a
quiet interval and D has settled before P2 closes. A design reason stands behind this
as well: P2's charge kick no longer reaches W2 while the latch is deciding. After the
change the typical corner ran its 276 clocks (mod at typ: density 0.65234, power
233 uW, schematic), and so did slow_hot, but slow_cold still stops at clock 7 and
fast_hot at clock 245. The stop is open and listed in signoff/pending.

CPU time of the benches
-----------------------
One run of each bench at the typical corner (``time signoff sim signoff/papsd2.toml
BENCH --corner typ``, user plus system time of ngspice, one thread):

.. list-table::
   :header-rows: 1

   * - bench
     - CPU time
   * - mod
     - 26 min 18 s
   * - int1_offset
     - 46 s a sample (30 min 35 s for the 40 samples that signoff sim ran)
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

mod misses its budget of 10 core-minutes by a factor of 2.6 and int1_offset its 0.5
core-minute a sample by 1.5. The clock generator alone costs 2.2 s a clock at slow_cold
(400 us run), about 40% of the modulator's 5.7 s, because each phase edge passes
through a chain of gates and two RC delays and every edge sets its own fine time
steps (about 800 accepted points a clock). A shorter edge chain is the next step.
