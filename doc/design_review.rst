Design review
=============

Each finding of the design review of the plan has a line below with its failing case, its
fix and the test or run that covers it. S1 and S2 come from the second review of the plan.
The status is that of the sign-off run of 2026-12-24 on the schematic
(``signoff run signoff/papsd2.toml``), unless the line names another run.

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
     - switch bench, ron_kohm of each switch over its node range, rows cs_path_ron and xout_ron at every corner. Met at every corner: CS path 1.62 kOhm and X-OUT 1.14 kOhm at slow_cold. int1_settle at slow_cold is met (827.9 ns), and mod at slow_cold converts within 0.0016 (signoff sim of mod, all corners).
   * - R2
     - OTA1's input sits at VCM, not VCMI, because X follows OUT in P1. A PMOS pair would starve its tail.
     - serious
     - NMOS input pair designed for VCM. VCMI is used only on the S side of int1.
     - ota1_ac and ota1_loop print the tail VDS and VDS - VDSAT of every OTA1 device, and print no figure when a device leaves saturation. Tail VDS 0.24 V and smallest margin 21 mV at slow_cold. At fast_hot the check refuses the point (cascodes XM6/XM7 14 mV out of saturation): open.
   * - R3
     - The P1 unity-gain configuration of OTA1 and the hold configuration of OTA2 have less phase margin than charge transfer.
     - serious
     - Every phase configuration is simulated and judged by the locked row.
     - ota1_loop prints pm_deg for P2 transfer and P1 unity gain, ota2_loop for transfer and hold. Met at typ, slow_cold and slow_hot (92.0 deg worst, P1 unity gain); fast_hot refused by the operating-point check: open.
   * - R4
     - OTA1 gain collapses at the w1 peak at 1.08 V, and no row sees it.
     - serious
     - ota1_ac prints gain against output swing. The model will take that table at each corner.
     - ota1_ac prints gain_db_swing beside gain_db (first half). The model half is not built yet and is listed in signoff/pending. gain_db_swing 42.6 dB at 0.3 V per side at slow_hot against 55.8 dB at rest; the model half is open.
   * - R5
     - Floating SC nodes give the AC and .noise benches a railed operating point.
     - serious
     - Operating point from a clocked transient, floating nodes held through 1 TOhm, and nothing printed unless the output common mode is within 20 mV of VCM and every OTA device is saturated.
     - ota1_ac, ota1_loop, ota2_loop and noise carry the check. The planted fault that opens VBCM is not built yet and is listed. The checks run in every deck; they refused fast_hot, which is open.
   * - R6
     - int1_settle judged against the wrong final value or the wrong step could pass a slow OTA or fail a good one.
     - serious
     - 0 to 0.6 V differential step, final value after a P2 held for 10 us, last entry into 0.1% timed from P2 rising.
     - int1_settle prints settle_ns. The planted half-tail fault is not built yet and is listed. 754.9 ns typ, 827.9 ns slow_cold, 1033.6 ns slow_hot against 954 ns: open at slow_hot.
   * - R7
     - A comparator timed for the gap before P2 gives a different loop, and the DC density cannot tell.
     - serious
     - LAT rises about 6 ns after P1 opens, the SR latch holds D until the next LAT, and both DACs use D only in P1, so the comparator has most of a clock to decide.
     - clkgen prints lat_after_p1_ns and lat_before_p1_ns, judged by project rows. The agree bench with w2_err is not built yet and is listed. lat_after_p1 5.9 ns and lat_before_p1 19.1 ns worst, met at every corner.
   * - R8
     - A start-up shown on one fast ramp can pass a dead reference on a slow ramp.
     - serious
     - start_us for 10 us, 1 ms and 10 ms ramps and a dip to 0.5 V, against the current of a forced on-state.
     - bias prints start_us for the four cases at every corner. 0 us in all four cases at every corner, met.
   * - R9
     - Whole-modulator runs exceed CI's time.
     - serious
     - TMAX 10 ns, no supply ramp in mod, RST then 16 warm-up clocks, .save of the nodes read only.
     - CPU time of one run of every bench at typ is recorded in the design notes. mod takes about 28 CPU minutes a run against 10, int1_offset 93 s a sample against 30 s: not met, with the reason in the design notes.
   * - R10
     - int2's sample closes when P2E opens, before the 954 ns of the settling row.
     - minor
     - int1_settle also prints margin_ns to int2's sample opening.
     - Project row int1_settle_margin (at least 0 ns) at every corner.
   * - R11
     - The sinc3 output coding contradicted itself.
     - minor
     - Unsigned count: 0 at all zeros, 2^20 at density 0.5, 2^21 at all ones.
     - sinc3 is not built yet and is listed in signoff/pending.
   * - S1
     - OTA2's NMOS pair at VCMI (0.3 V) starves its tail at slow_cold, because int2 has no CCDS to shift its input to VCM.
     - serious
     - OTA2 has a PMOS input pair, which suits its summing node at VCMI.
     - ota2_loop and cmfb at slow_cold print every OTA2 device's saturation margin. OTA2 loop and CMFB met at slow_cold (100.7 deg, 0.7 mV); fixed. OTA2 at fast_hot is refused by its operating-point check and is open under ota2_pm.
   * - S2
     - int1 is never drawn as one cell, so its extracted settling would miss the routing and the CMFB.
     - serious
     - int1 will be drawn as one cell holding ota1, int1_sw, cmfb and their routing, with DRC and LVS on that cell and its extraction used for int1_settle and the OTA1 rows.
     - Not built yet, listed in signoff/pending as int1_layout.
