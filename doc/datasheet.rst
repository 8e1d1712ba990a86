PAPSD2 second-order sigma-delta modulator
=========================================

PAPSD2 converts one differential analog input into a single-bit stream at 524288 Hz for
the current or voltage channel of an electricity-meter SoC. It is a second-order
switched-capacitor Boser-Wooley loop with two delayed integrators, a regenerative latch
comparator and a one-bit DAC, in IHP SG13G2 with sg13_lv devices only. The first
integrator uses correlated double sampling (CDS): OTA1's offset and flicker noise are
stored on CCDS while the input is sampled, and subtracted while the charge is
transferred. Its summing-node switches open a few nanoseconds before the others, so the
charge they inject does not depend on the signal. The sinc3 decimator by 128 turns the
bit stream into 22-bit words at 4096 Hz.

The loop realises, with y = +1 when DOUT is 1 and vref = VREFP - VREFN,

.. code-block:: text

    w1[n+1] = w1[n] + ai1 x[n] - af1 vref y[n]      ai1 = 1.0, af1 = 0.2
    w2[n+1] = w2[n] + ai2 w1[n] - af2 vref y[n]     ai2 = 0.5, af2 = 0.25
    y[n]    = sign(w2[n])

With vref = 1.0 V, full scale is 0.2 V differential peak, the ones-density at a DC input
x is 0.5 + x / 0.4 V, and the 125 mV test tone sits at -4 dBFS.

Pins
----

Modulator (netlist/papsd2.spice):

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - VINP, VINN
     - input
     - differential analog input, common mode at VCM; sampled on CS (10 pF a side) in P1
   * - VREFP, VREFN
     - input
     - DAC references, VCM + 0.5 V and VCM - 0.5 V, from a low-impedance source
   * - VCM
     - input
     - common-mode reference, VDD / 2, for the input and both OTA outputs
   * - CLK
     - input
     - 524288 Hz clock, rail to rail, about 50% duty cycle
   * - RST
     - input
     - synchronous reset, high: shorts both integrating capacitors, holds OTA1 in its P1 (unity-gain) configuration and holds the comparator
   * - DOUT
     - output
     - bit stream, 1 for y = +1, valid from LAT to the next LAT
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V

Decimator (rtl/sinc3.sv):

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - clk
     - input
     - the modulator's clock
   * - rst_n
     - input
     - asynchronous reset, low
   * - din
     - input
     - DOUT
   * - dout[21:0]
     - output
     - unsigned count: 0 at all zeros, 2^20 at density 0.5, 2^21 at all ones
   * - dout_valid
     - output
     - high for one clock every 128 clocks, when dout is new

The decimator's passband droop (third-order sinc, -0.0064 dB at 50 Hz and -11.8 dB at the
2048 Hz band edge) is corrected downstream.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - range
   * - supply VDD
     - 1.08 to 1.32 V (1.2 V typical)
   * - temperature
     - -40 to 85 C
   * - clock
     - 524288 Hz (OSR 128, band 2048 Hz)
   * - VREFP - VREFN
     - 1.0 V
   * - input
     - up to 0.2 V differential peak, common mode VCM

The sign-off corners are typ (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C), slow_hot
(ss, 1.08 V, 85 C) and fast_hot (ff, 1.32 V, 85 C). The crossings of supply, temperature
and passive corners that the design notes record are met except one: ff at 85 C and
1.08 V with low-resistance passives, where int1_settle reads 3644 ns against 954. OTA1
reaches the step within 1 mV by 300 ns there, but the held output drifts by -0.095 mV/us
over the bench's 10 us hold (leakage of the off switches), and the 0.1% band is placed
around the value reached at the end of the hold (make crossings of 2026-12-25, extracted
leaves).

Phase timing
------------

clkgen derives every phase from CLK. In P1 the input is sampled on CS, CREF takes VREFP
or VREFN by D, OTA1 stands in unity gain so that CCDS stores its offset, and int2
transfers. In P2 int1 transfers its charge into CINT and int2 samples w1. P1E and P2E
open the summing-node switches before P1 and P2 fall (the published design's c1A and
c2A). LAT strobes the comparator after P1 falls, when w2 is complete, and the SR latch
holds D until the next LAT, so both DACs read D only in P1.

.. list-table::
   :header-rows: 1

   * - interval
     - limit
     - worst (corner)
   * - non-overlap gap between P1 and P2 families
     - at least 10 ns
     - 12.5 ns (fast_hot)
   * - P1E, P2E open before P1, P2
     - 5 to 10 ns
     - 6.07 ns (fast_hot) to 8.90 ns (slow_hot)
   * - LAT rises after P1 falls
     - at least 0 ns
     - 6.0 ns (fast_hot)
   * - LAT falls before the next P1
     - at least 0 ns
     - 18.8 ns (fast_hot)
   * - comparator decides 1 mV
     - at most 500 ns
     - 2.29 ns (slow_cold)

Performance
-----------

Figures are from the sign-off run ``make test`` (.ci/run on a clean clone of e3b5beb) of
2026-12-25. ota1, cmfb and int1_sw are simulated extracted from their layout (capacitance
only, each device's fingers merged into one instance), every other block from its
schematic. int1_settle is also judged on the whole drawn int1 in its own configuration.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - typ
     - slow_cold
     - slow_hot
     - fast_hot
     - source
   * - OTA1 DC gain (dB)
     - at least 60
     - 87.2
     - 89.7
     - 84.0
     - 83.6
     - extracted
   * - OTA1 gain at 0.6 V differential output (dB)
     - at least 50 (project)
     - 86.1
     - 88.5
     - 82.8
     - 82.6
     - extracted
   * - OTA1 gain drop, rest to 0.3 V differential (dB)
     - at most 3 (project)
     - 0.26
     - 0.31
     - 0.28
     - 0.23
     - extracted
   * - OTA1 phase margin, worst configuration (deg)
     - at least 60
     - 84.8
     - 87.1
     - 87.9
     - 81.4
     - extracted
   * - OTA2 phase margin, worst configuration (deg)
     - at least 60
     - 93.9
     - 93.6
     - 92.5
     - 93.9
     - OTA2 schematic
   * - int1 settling, 0.6 V step, to 0.1% (ns)
     - at most 954
     - -
     - 477.1
     - 425.4
     - -
     - extracted leaves
   * - the same, whole drawn int1 (ns)
     - at most 954
     - -
     - 479.4
     - 422.2
     - -
     - extracted
   * - int1 residual offset after CDS, mean -+ 3 sigma, 40 seeds (mV)
     - within -+2
     - -
     - -0.31 to -0.07
     - -0.49 to -0.19
     - -
     - extracted leaves
   * - ones-density error at 60 mV DC, 256 clocks
     - at most 0.02
     - 0.0016
     - 0.0016
     - 0.0016
     - 0.0016
     - extracted leaves
   * - power (uW)
     - at most 250 at typ
     - 219.6
     - (123.9)
     - (193.3)
     - (359.2)
     - extracted leaves
   * - in-band noise, estimate from .noise plus kT/C (uVrms)
     - at most 15 (stretch)
     - 10.2
     - 9.3
     - 11.2
     - 11.3
     - extracted leaves
   * - output common mode from VCM after start-up (mV)
     - at most 20
     - 1.0
     - 1.3
     - 2.4
     - 2.1
     - extracted leaves
   * - SNDR, 50 Hz, 125 mV (dB)
     - at least 70 (76 stretch)
     - 77.8
     - 78.5
     - 77.1
     - 77.1
     - model
   * - HD3 (dBc)
     -
     - -99.0
     - -99.9
     - -98.4
     - -98.1
     - model
   * - ones-density, model against transistors
     - at most 0.02
     - 0.0039
     - 0.0078
     - 0.0039
     - 0.0039
     - model and extracted leaves
   * - w2, model against transistors, 32 clocks after RST (V)
     - at most 0.05 (project)
     - 0.432 (open)
     - 0.492 (open)
     - 0.482 (open)
     - 0.480 (open)
     - model and extracted leaves

Figures in brackets are at corners that the row does not judge. The model's figures come
from the model and agree benches of the same sign-off run, with the model's parameters from
block runs at each corner.

SNDR is set by noise at every corner: the model's in-band noise reads 10.5 to 12.3 uVrms,
while OTA1's gain falls by at most 0.31 dB from rest to 0.6 V differential output. The
noise estimate band-limits both CDS samples by the P2 loop. The P1 sample is taken with
OTA1 in unity gain, at nearly three times the P2 loop's crossing frequency, and is not
carried. So the noise and SNDR figures above are optimistic. With the P1 sample carried,
the SNDR stretch row (76 dB) fails at every corner, and the noise stretch row (15 uVrms)
fails at slow_hot and fast_hot. The model misses the project's w2 agreement row (0.432 to
0.492 V against 0.05 V), because int1's transistor step depends on the previous decision
through the coupling of the drawn CREF and CINT plates to X, which the model does not
carry yet (design notes).

Power and start-up
------------------

The IP draws 219.6 uW at 1.2 V and 27 C while converting, with the currents of VREFP,
VREFN and VCM (under 1 uA each). The self-biased
reference starts within 0.51 us (slow_cold) of the supply reaching its level after 10 us,
1 ms and 10 ms ramps, a dip to 0 V and a release from its zero-current state, and its
start-up device then carries under 0.001% of the core current. Every bench holds RST
for 4 clocks after the supply is up before it counts.

Layout
------

int1 (OTA1, its CMFB, and the CDS switch and capacitor network) is drawn by
layout/int1.tcl on the kit's device generators: 714.7 x 489.7 um (0.350 mm2), DRC clean
and LVS-matched in the sign-off run. Its capacitors are unit cap_cmim arrays,
common-centroid between the two halves, ringed by dummy units. OTA1's input pair and
cascodes are common-centroid with dummies, its output stage and Miller capacitors are
mirrored about the axis, and the switches sit beside their plates.
The rest of the modulator is not drawn yet.

.. image:: plots/int1_layout.png
   :width: 60%

The curves below come from the same sign-off run, each at its worst corner (``make plots
RUN=build/signoff/papsd2/spec``): OTA1's loop gain in int1 in its two phase
configurations at fast_hot, int1's transfer of the 0.6 V step with its error against the
0.1% band at slow_cold (leaves extracted), and the model's output spectrum at fast_hot with
the block runs' parameters.

.. image:: plots/ota1_loop.png
   :width: 60%

.. image:: plots/int1_settle.png
   :width: 60%

.. image:: plots/model_spectrum.png
   :width: 60%

The routed sinc3 takes 1475 cells (162 flip-flops) on a 79518 um2 die in the kit's stock
OpenROAD flow, with 377.4 ns of setup slack and 0.12 ns of hold slack over the slow and
fast corners with a 5% derate, and no routing or antenna violation (the sinc3_flow bench
of the same sign-off run). Its testbench finds no failing word and no unknown output over
400 words of the model's bit stream, the three codes and the first words after reset.

Changes from the published design
---------------------------------

PAPSD2 follows "Second-Order Sigma-Delta Modulator in Standard CMOS Technology" in its
loop (section 2 and Table I), its CDS first integrator with early-opening switches
(section 3), its folded-cascode OTA (OTA2, and OTA1's first stage) with CMFB, wide-swing
cascode bias and regenerative latch (section 5), and its 524288 Hz clock at OSR 128.

.. list-table::
   :header-rows: 1

   * - item
     - published design
     - PAPSD2
     - reason
   * - process and supply
     - 3.3 V CMOS
     - IHP SG13G2, sg13_lv devices, 1.08 to 1.32 V
     - the SoC's core supply and process
   * - switches
     - transmission gates
     - summing-node plates at VCMI (about 0.3 V) with NMOS, plates at VCM, VIN and OUT with long-L NMOS or transmission gates
     - at 1.08 V and -40 C a mid-rail transmission gate is nearly off
   * - CDS details
     - CCDS 5 pF, CINT's plates switched
     - CCDS 5 pF; CINT floats in P1 behind a transmission gate to OUT, with a 1 pF unit on its summing-side plate
     - CINT's summing-side plate otherwise swings near 0 V at the w1 peak, where its switches leak at fast_hot
   * - capacitors
     - smallest 5 pF (CREF)
     - int1 CS = CINT = 10 pF, CREF 2 pF; int2 CINT 4 pF, CS 2 pF, CREF 1 pF
     - kT/C noise against the 1 V reference, and af1 = 0.2 with a 10 pF CINT
   * - reference
     - on-chip bandgap
     - VREFP, VREFN and VCM from the SoC through a real source impedance
     - a reference buffer is later work
   * - comparator timing
     - not stated
     - strobed after P1 falls, D held for a whole clock
     - gives the loop equations exactly and most of a clock to decide
   * - OTA1
     - single-stage folded cascode
     - two stages: a folded-cascode first stage (NMOS pair at VCM) with a continuous-time common-mode loop, and a class-A common-source output stage with Miller compensation and nulling resistors, its common mode held by the switched-capacitor CMFB
     - at 1.08 V the output swings 0.3 V per side about VCM at the w1 peak, which leaves 0.24 V to each side of the stack: a folded cascode must fit four saturated devices there and its gain fell from 63.5 dB at rest to 25.7 dB at 0.6 V differential output (slow_hot), which cost the model 10 dB of SNDR; the output stage needs two devices, and the first stage swings only w1 over the output stage's gain
   * - reset
     - integrating capacitors shorted
     - integrating capacitors shorted, OTA1 held in its P1 configuration while RST is high
     - otherwise OUT drives the sampling capacitors through the reset switch, a loop configuration with less phase margin that no phase uses
   * - decimator
     - off chip
     - sinc3 by 128, 22-bit, 4096 Hz
     - delivered with the modulator

Open items
----------

signoff/pending lists every figure not yet met with its reason. At this revision of the
datasheet: the w2 agreement row, the int1 layout-rule rows (a tool item; the project's own
check finds no violation), one mod run's CPU time, the crossing named under operating
conditions, the planted OTA1 bias fault that the SNDR row does not catch, and the
loop-order fault that changes the loop, which is not made yet.
