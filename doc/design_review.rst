Design review
=============

Each finding of the design reviews has a line below with its failing case, its fix and the
test or run that covers it. R1 to R11 come from the review of the plan, S1 and S2 from its
second review, D1 to D8 from the review of the first step (the whole circuit at typ), and
E1 to E10 from the review of the OTA1 change, and E11 from a later check of its noise
estimate.

Unless a line names another run, figures come from the sign-off run ``make test`` of
2026-12-25 on a clean clone of e3b5beb (the run that the README's results table names), in
which ota1, cmfb and int1_sw are simulated extracted (capacitance only, each device's
fingers merged into one instance) and the other blocks from their schematics. int1's own
figures come from signoff/int1.toml, on the whole drawn int1 extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - test or run, status
   * - R1
     - At 1.08 V and -40 C a transmission gate at VDD/2 is nearly off, so the CS path reaches tens of kOhm and int1 neither settles nor converts.
     - serious
     - S-side plates sit at VCMI with short NMOS switches. Plates at VCM, VIN and OUT use transmission gates of long-L devices, sized for the 2.5 kOhm CS-path and 5 kOhm X-OUT budgets.
     - switch bench, rows cs_path_ron, xout_ron and jout_ron at every corner: 1.62, 1.14 and 0.64 kOhm at slow_cold, met. int1_settle at slow_cold 477.1 ns, met.
   * - R2
     - OTA1's input sits at VCM, not VCMI, because X follows OUT in P1. A PMOS pair would starve its tail.
     - serious
     - NMOS input pair designed for VCM. VCMI is used only on the S side of int1.
     - ota1_ac prints the tail VDS, and ota1_ac and ota1_loop the smallest VDS - VDSAT over OTA1's working fingers (rows ota1_ac_saturation and ota1_loop_saturation, at least 50 mV). Tail VDS 0.25 V at slow_cold, smallest margin 73.2 mV at slow_hot, met at every corner.
   * - R3
     - The P1 unity-gain configuration of OTA1 and the hold configuration of OTA2 have less phase margin than charge transfer.
     - serious
     - Every phase configuration is simulated and judged by the locked row.
     - ota1_loop prints pm_deg for P2 transfer and P1 unity gain, ota2_loop for transfer and hold. OTA1 81.4 deg worst (P1 unity gain, fast_hot), OTA2 92.5 deg worst (slow_hot), met.
   * - R4
     - OTA1 gain collapses at the w1 peak at 1.08 V, and no row sees it.
     - serious
     - ota1_ac prints gain against output swing, which the model will take at each corner.
     - ota1_ac prints gain_db_swing_300 and gain_db_swing_600, and the model bench takes the three points of OTA1 and of OTA2 at each corner. With the single-stage OTA1 they read 51.0 and 25.7 dB at slow_hot against 63.5 dB at rest, and sndr missed its row at three corners (E1). With the two-stage OTA1, 82.6 dB worst at 0.6 V and 0.31 dB worst drop, and sndr 77.1 to 78.5 dB, met at every corner.
   * - R5
     - Floating SC nodes give the AC and .noise benches a railed operating point.
     - serious
     - Operating point from a clocked transient (20 clocks in the loop benches), floating nodes held through 1 TOhm, and nothing printed unless the output common mode is within 20 mV of VCM. Saturation is judged by its own rows.
     - ota1_ac, ota1_loop, ota2_loop, cm_loop and noise carry the check. Planted fault fault_vbcm_open (OTA1's CMFB reference on a misspelt net): ota1_ac prints nothing and ota1_gain fails (ota1_gain unprinted at all four corners in the sign-off run).
   * - R6
     - int1_settle judged against the wrong final value or the wrong step could pass a slow OTA or fail a good one.
     - serious
     - 0 to 0.6 V differential step, final value after a P2 held for 10 us, last entry into 0.1% timed from P2 rising.
     - int1_settle on the drawn int1: 479.4 ns slow_cold, 422.2 ns slow_hot, met. Planted fault fault_half_tail (OTA1's tail at half its fingers' width, in the schematic and the drawing alike) fails int1_settle at slow_cold (caught in the sign-off run).
   * - R7
     - A comparator timed for the gap before P2 gives a different loop, and the DC density cannot tell.
     - serious
     - LAT rises in the gap after P1 falls, the SR latch holds D until the next LAT, and both DACs use D only in P1, so the comparator has most of a clock to decide.
     - clkgen prints lat_after_p1_ns and lat_before_p1_ns: 6.0 and 18.8 ns worst (fast_hot), met. The agree bench prints w2_err over the 32 clocks after RST: 0.432 to 0.492 V against its 0.05 V row (density_diff 0.0078 worst, met), because int1's step depends on the previous decision through the coupling of the drawn CREF and CINT plates to X, which the model does not carry (open in signoff/pending; cause in the design notes). The planted strobe in the gap before P1 runs the same loop, since both DACs read D only in P1, and is caught by latch_before_p1 instead (-929.8 ns at typ).
   * - R8
     - A start-up shown on one fast ramp can pass a dead reference on a slow ramp.
     - serious
     - start_us for 10 us, 1 ms and 10 ms ramps, a dip and a release from the zero-current state, against a forced copy.
     - See D5.
   * - R9
     - Whole-modulator runs exceed CI's time.
     - serious
     - TMAX 10 ns, no supply ramp in mod, RST then 16 warm-up clocks, .save of the nodes read only.
     - See D6. Not met: mod takes 35 to 40 minutes a run against 10 (signoff/pending, cpu_mod).
   * - R10
     - int2's sample closes when P2E opens, before the 954 ns of the settling row.
     - minor
     - int1_settle also prints margin_ns to int2's sample opening.
     - Project row int1_settle_margin, at least 0 ns at every corner: 447.0 ns worst (slow_cold), met.
   * - R11
     - The sinc3 output coding contradicted itself.
     - minor
     - Unsigned count: 0 at all zeros, 2^20 at density 0.5, 2^21 at all ones.
     - sinc3_tb feeds the model's bit stream at 60 mV and a 50 Hz sine, the three codes and the first two words after rst_n into rtl/sinc3.sv and checks every word against the kernel summed over the bits: 0 failures and 0 unknown outputs over 400 words. The planted comb fault sinc3_comb_delay gives 403 failures.
   * - S1
     - OTA2's NMOS pair at VCMI (0.3 V) starves its tail at slow_cold, because int2 has no CCDS to shift its input to VCM.
     - serious
     - OTA2 has a PMOS input pair, which suits its summing node at VCMI.
     - ota2_loop and cmfb print OTA2's saturation margin and common mode. cm_settle 2.4 mV worst, ota2_loop_saturation 79.3 mV worst (slow_hot), met.
   * - S2
     - int1 is never drawn as one cell, so its extracted settling would miss the routing and the CMFB.
     - serious
     - int1 is drawn as one cell holding ota1, int1_sw, cmfb and their routing, with DRC and LVS on that cell and its extraction used for int1_settle and the OTA1 rows.
     - layout/int1.tcl draws int1 as one cell. signoff/int1.toml: DRC clean, LVS match, int1_settle extracted 479.4 ns (slow_cold) and 422.2 ns (slow_hot), met. Planted fault int1_pair_swapped (the pair's tracks exchanged at the int1 level) fails lvs. The rule rows stand open as a tool item (signoff/pending); make layout-rules finds no violation, LU.b worst 5.44 um.
   * - D1
     - The mod bench's DOUT load buffer was wired output to DOUT, so it fought the comparator and most of the recorded power was that fight.
     - serious
     - The buffer is driven by DOUT in the kit's port order, on its own supply. The kit's standard cells come in through $PDK_ROOT in the configuration.
     - mod prints dout_low_pct and dout_high_pct, held within 10% of each rail by project rows dout_low and dout_high. Power at typ: see the README's results table.
   * - D2
     - VBPC and VBNC were resistor drops that scale with the core's delta-VGS, so OTA1's cascodes starved at slow_hot and fell into triode at fast_hot.
     - serious
     - Cascode replicas at the OTA devices' own current density with matched body bias hang from the quarter taps of an rppd supply divider, so the margin is a share of the supply. This departs from the review's proposed VGS-difference margin: every such generator tried had a temperature slope that split the 1.08 V PMOS window wrongly at 85 C (design notes).
     - Rows ota1_ac_saturation, ota1_loop_saturation and ota2_loop_saturation, at least 50 mV at every corner: 73.2, 73.2 and 79.3 mV worst (slow_hot), met; OTA1 65.0 mV worst over the six crossings (make crossings). ota1_gain 83.6 dB worst (fast_hot), met.
   * - D3
     - OTA1's tail (22 units) exceeded each top source (18), so a fold node starved in the transfer step.
     - serious
     - Top sources carry the whole tail with margin (fold current raised from 7 to 13 units), with one-transistor boosters on the NMOS cascodes to keep the gain.
     - int1_settle 741.5 ns at slow_hot with the single-stage OTA1 extracted (1033.6 ns before the fix). In the two-stage OTA1 each top source carries 25 uA (15 of input and 10 of fold) against a 30 uA tail, so a fold node can still starve while the first stage slews, and the boosters are gone; int1_settle, whose 0.6 V step includes that slewing, reads 477.1 ns (slow_cold) and 425.4 ns (slow_hot), margin_ns 447.0 ns worst, met.
   * - D4
     - In P1 the summing-side plate of CINT sat at VCMI - w1/2, near 0 V at the w1 peak, where its switches leak at fast_hot.
     - serious
     - Both CINT plates float in P1 behind a P2 transmission gate to OUT, with a 1 pF unit on the summing-side plate to hold the pair against the switch's charge.
     - int1_leak holds w1 at its peak: rows int1_plate_min and int1_plate_headroom (at least 0.1 V) and int1_cint_loss (at most 0.1 mV a clock). 0.164 V (slow_cold), 0.155 V (slow_hot) and 0.039 mV (fast_hot) worst, met (before the fix -0.012 V and 13.3 mV at fast_hot). Planted fault jout_pmos_gate (each J-OUT gate's PMOS on P2, in the schematic and the drawing alike) fails int1_plate_min (0.011 V at fast_hot on a patched copy; no plate reading at slow_cold in the sign-off run). Planted fault xout_pmos_gate, the same slip in the X-OUT gates, fails xout_ron (144.8 kOhm at slow_cold).
   * - D5
     - The bias start-up bench could not fail: the 0.5 V dip did not stop the core, leakage started the bare core, and the reference copy had the same start-up.
     - serious
     - Dip to 0 V for more than 50 us, release from a clamped zero-current state, a forced copy with its start-up held off, and the start-up device's settled share of the core current.
     - bias: start_us 0.51 us worst, startup_share 0.0005% worst, met. Planted fault fault_startup_off fails bias_start at slow_cold (release case 1036.8 us). At the other three corners leakage still starts the bare core within 5 us, so the fault is caught at one corner only.
   * - D6
     - The clock generator's slow edges set most of the CPU time, and forced 1 ns breakpoints.
     - serious
     - Delays driven from existing nodes, LAT from a tap of the non-overlap delay, 106 transistors cut to 80. The breakpoints stay, in one include file.
     - CPU times in the design notes. With the two-stage OTA1 and the drawn leaves merged each mod run took 35 to 40 minutes of wall time beside the other corners' runs, against 10 CPU minutes: not met, listed in signoff/pending. The whole .ci/run of e3b5beb took 5391 s against 45 minutes.
   * - D7
     - Each CMFB closes a continuous-time loop through its capacitors, and no bench showed its margin.
     - serious
     - None needed in the CMFB, once shown.
     - cm_loop prints cm_pm_deg for OTA1's two loops (P2 transfer, P1 unity gain) and OTA2 (P1 transfer, P2 hold), row cm_pm at least 60 deg: 65.7 deg worst (OTA2's P2 hold, slow_cold), met in all 24 configurations (E7).
   * - D8
     - Schematics were typed out by a Python library, and the mod bench named the kit by an absolute path.
     - minor
     - Every .sch is its own source with sizing reasons and branch currents beside the devices, and the generators are removed. The kit comes in through $PDK_ROOT.
     - ``make netlists`` from the .sch files alone.
   * - E1
     - OTA1's gain was not flat over the w1 swing: at slow_hot the folded cascode read 63.5 dB at rest, 51.0 dB at 0.3 V and 25.7 dB at 0.6 V differential output, and the model gave 60.1 dB SNDR (69.3 at slow_cold, 68.4 at fast_hot), because the charge left after each transfer is a leak that grows with the magnitude of w1 and is not shaped.
     - serious
     - OTA1 is two-stage: a folded-cascode first stage whose outputs swing only w1 over the output stage's gain, and a class-A common-source output stage with Miller compensation and nulling resistors (design notes, "OTA1 two-stage sizing").
     - ota1_ac's three points as project rows ota1_gain_drop (at most 3 dB) and ota1_gain_600 (at least 50 dB), ota1_output_margin (at least 100 mV at +-0.3 V per side) and the model's sndr at every corner: 0.23 to 0.31 dB, 82.6 to 88.5 dB and 104.3 to 221.7 mV, met at every corner. The model's sndr reads 77.8 (typ), 78.5 (slow_cold), 77.1 (slow_hot) and 77.1 dB (fast_hot), met; it is set by noise. OTA2's table (50 to 54 dB at rest, 28 to 30 dB at 0.6 V) does not limit it, since int2's errors are shaped.
   * - E2
     - The model takes its coefficients from the unit counts, while the transistor integrators step by amounts 1 to 3% away, and agree_w2_err measures divergence after one differing decision.
     - serious
     - Not made yet: fitted coefficients and agreement by replay are the next step.
     - Open: agree_w2_err stands in signoff/pending with its reason.
   * - E3
     - Planted faults that test nothing asked: fault_loop_order runs the same loop, and fault_cascode_bias was not built.
     - serious
     - fault_cascode_bias is built: the driver replica's current source M20 on VBNC instead of VBN, in the schematic and the drawing alike. The loop-order slip that changes the loop (CREF1 charged in P2) is not made yet.
     - fault_cascode_bias makes ota1_ac refuse its operating point (output common mode 21.7 mV from VCM at typ), so the model gives no SNDR, which the faults check does not count as a catch: listed in signoff/pending, with the bias slips tried, none of which moved sndr below 70 dB without first moving the output common mode past the 20 mV check (design notes, "A bias slip that the two-stage OTA1 does not pass to SNDR"). fault_loop_order stays as it is, caught by latch_before_p1; the CREF1 slip is open (signoff/pending).
   * - E4
     - At ff, 85 C, 1.08 V with bcs passives int1 settled in 3036 ns against 954.
     - minor
     - Rerun after the two-stage OTA1: OTA1 now settles the step within 1 mV by 300 ns, and the figure is set by the held output's drift over the 10 us hold (leakage of the off switches).
     - make crossings (design notes, "Crossings of the specification's ranges"): 3644.1 ns, open in signoff/pending as crossing_fast_hot_low with three recorded attempts; every other crossing row met.
   * - E5
     - signoff can't judge int1's layout-rule rows, since its command benches must read a netlist and the rule script reads GDS.
     - tool item
     - make layout-rules runs tools/layout_rules.py on int1's GDS in make test and fails on any violation.
     - Accepted as listed in signoff/pending; make layout-rules finds no violation on the redrawn int1 (LU.b worst tie distance 5.44 um).
   * - E6
     - One mod run takes about 28 CPU minutes against the plan's 10.
     - minor
     - Listed after three recorded attempts; the two-stage OTA1 adds no device to the per-clock work beyond its own.
     - Not met, listed as cpu_mod. In this run each mod run took 35 to 40 minutes beside the other corners' runs, and the agree bench's modulator run at typ 59.5 CPU minutes, over its former 55-minute time-out (now 85); the whole .ci/run took 5391 s.
   * - E7
     - One switched-capacitor CMFB cannot hold both stages: on a first-stage device it is positive feedback through the inverting output stage, and on the output stage alone it leaves the first stage's outputs without a common mode.
     - serious
     - Two loops. The switched-capacitor CMFB drives the output sinks M14 and M15 through CMC (CMC up pulls OUT down), with its reference VBCM from a sink replica under two driver fingers. The first stage has a continuous-time loop: a driver replica sets GREF, and two differential pairs hold the driver gates GP and GN at it through the top sources' gate.
     - cm_loop prints cm_pm_deg for both loops of OTA1 in P2 transfer and P1 unity gain, and for OTA2's CMFB in its two configurations, row cm_pm at least 60 deg: OTA1's switched-capacitor CMFB 96.6 to 103.3 deg, its first-stage loop 99.8 to 126.7 deg, OTA2's CMFB 65.7 deg worst (P2 hold, slow_cold), met in all 24 configurations. cm_settle 2.4 mV worst (slow_hot), met.
   * - E8
     - In P1 OTA1 runs at unity feedback into CCDS and the X node through the X-OUT switch, so P1, not P2, sets the output stage's gm, and a residue left at P1E returns in the next transfer.
     - serious
     - The output stage carries 24 uA a side and the nulling zero sits near 10 MHz, below the output pole. int1_settle also times OUT's return to within 0.1% of its held P1 value and prints the margin to P1E opening.
     - ota1_loop judges P1 unity gain with the X-OUT switch and CCDS in the loop (row ota1_pm), and int1_settle prints p1_margin_ns (row int1_p1_settle_margin, at least 0 ns): P1 unity gain 81.4 deg worst (fast_hot, crossover 16.5 MHz), P2 transfer 87.1 deg worst (slow_cold); p1_margin_ns 579.1 (slow_cold) and 631.6 ns (slow_hot), met. OUT returns within 0.1% 383.7 ns into P1 at slow_cold on the whole drawn int1 (signoff/int1.toml).
   * - E9
     - During RST the phases run and MRST shorts CINT in P2, so OUT drives S, a configuration no loop bench parked in.
     - serious
     - int1_sw holds OTA1 in its P1 configuration during RST: the X-OUT and summing switches close with RST and the P2 switches stay open, so RST adds no loop configuration, and the CMFBs keep refreshing.
     - The switch bench measures the reset switch alone with RST high; ota1_loop's P1 configuration is the reset configuration: the reset switch alone reads 1.17 kOhm at slow_cold (switch bench, printed, no row); xout_ron 1.14 kOhm, met; ota1_pm 81.4 deg worst, met. No separate reset park is needed, since RST adds no configuration.
   * - E10
     - The first stage's outputs sit at the output driver's gate level, which moves from about 0.35 V below VDD at slow_hot to about 0.27 V at fast_hot, so the first-stage devices on that rail can leave saturation at fast_hot and at ff with 1.08 V, and the NMOS side at slow_cold.
     - serious
     - A level shift (75 kOhm rppd with 2.5 uA) puts each driver gate above its first-stage output, and the PMOS cascode's bias hangs from a fifth of VDD, so the top sources keep 0.19 to 0.21 VDD.
     - ota1_ac prints stage_cm_v, stage_margin_mv (PMOS side) and stage_nmos_margin_mv at every corner; row ota1_stage_margin at least 50 mV: stage_cm_v 0.52 V (slow_hot) to 0.79 V (fast_hot); stage_margin_mv 73.2 mV worst (slow_hot) and stage_nmos_margin_mv 95.2 mV worst (slow_hot), met at every corner. At the crossings (make crossings, design notes) the stage margin reads 66.1 mV worst (slow_bcs_hot), met.
   * - E11
     - The noise estimate band-limits the P1 CDS sample by the P2 loop, though OTA1 takes it in unity gain.
     - minor
     - Stretch claims withdrawn.
     - Not carried yet. With it both stretch rows fail (datasheet, Performance).
