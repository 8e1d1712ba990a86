Design review
=============

The plan was reviewed before design work by reading and hand calculation. Each finding
below has a failing case, a fix and the test or run that covers it. A second review of the
plan added cases S1 and S2. Status is that of the runs named in the last column, at the
date of the last commit that touched this table.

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
     - switch bench, ron_kohm of each switch over its node range, rows cs_path_ron and xout_ron at every corner. STATUS_R1
   * - R2
     - OTA1's input sits at VCM, not VCMI, because X follows OUT in P1. A PMOS pair would starve its tail.
     - serious
     - NMOS input pair designed for VCM. VCMI is used only on the S side of int1.
     - ota1_ac and ota1_loop print the tail VDS and VDS - VDSAT of every OTA1 device, and print no figure when a device leaves saturation. STATUS_R2
   * - R3
     - The P1 unity-gain configuration of OTA1 and the hold configuration of OTA2 have less phase margin than charge transfer.
     - serious
     - Every phase configuration is simulated and judged by the locked row.
     - ota1_loop prints pm_deg for P2 transfer and P1 unity gain, ota2_loop for transfer and hold. STATUS_R3
   * - R4
     - OTA1 gain collapses at the w1 peak at 1.08 V, and no row sees it.
     - serious
     - ota1_ac prints gain against output swing. The model will take that table at each corner.
     - ota1_ac prints gain_db_swing beside gain_db (first half). The model half is not built yet and is listed in signoff/pending. STATUS_R4
   * - R5
     - Floating SC nodes give the AC and .noise benches a railed operating point.
     - serious
     - Operating point from a clocked transient, floating nodes held through 1 TOhm, and nothing printed unless the output common mode is within 20 mV of VCM and every OTA device is saturated.
     - ota1_ac, ota1_loop, ota2_loop and noise carry the check. The planted fault that opens VBCM is not built yet and is listed. STATUS_R5
   * - R6
     - int1_settle judged against the wrong final value or the wrong step could pass a slow OTA or fail a good one.
     - serious
     - 0 to 0.6 V differential step, final value after a P2 held for 10 us, last entry into 0.1% timed from P2 rising.
     - int1_settle prints settle_ns. The planted half-tail fault is not built yet and is listed. STATUS_R6
   * - R7
     - A comparator timed for the gap before P2 gives a different loop, and the DC density cannot tell.
     - serious
     - LAT rises about 6 ns after P1 opens, the SR latch holds D until the next LAT, and both DACs use D only in P1, so the comparator has most of a clock to decide.
     - clkgen prints lat_after_p1_ns and lat_before_p1_ns, judged by project rows. The agree bench with w2_err is not built yet and is listed. STATUS_R7
   * - R8
     - A start-up shown on one fast ramp can pass a dead reference on a slow ramp.
     - serious
     - start_us for 10 us, 1 ms and 10 ms ramps and a dip to 0.5 V, against the current of a forced on-state.
     - bias prints start_us for the four cases at every corner. STATUS_R8
   * - R9
     - Whole-modulator runs exceed CI's time.
     - serious
     - TMAX 10 ns, no supply ramp in mod, RST then 16 warm-up clocks, .save of the nodes read only.
     - CPU time of one run of every bench at typ is recorded in the design notes. STATUS_R9
   * - R10
     - int2's sample closes when P2E opens, before the 954 ns of the settling row.
     - minor
     - int1_settle also prints margin_ns to int2's sample opening.
     - Project row int1_settle_margin (at least 0 ns) at every corner. STATUS_R10
   * - R11
     - The sinc3 output coding contradicted itself.
     - minor
     - Unsigned count: 0 at all zeros, 2^20 at density 0.5, 2^21 at all ones.
     - sinc3 is not built yet and is listed in signoff/pending.
   * - S1
     - OTA2's NMOS pair at VCMI (0.3 V) starves its tail at slow_cold, because int2 has no CCDS to shift its input to VCM.
     - serious
     - OTA2 has a PMOS input pair, which suits its summing node at VCMI.
     - ota2_loop and cmfb at slow_cold print every OTA2 device's saturation margin. STATUS_S1
   * - S2
     - int1 is never drawn as one cell, so its extracted settling would miss the routing and the CMFB.
     - serious
     - int1 will be drawn as one cell holding ota1, int1_sw, cmfb and their routing, with DRC and LVS on that cell and its extraction used for int1_settle and the OTA1 rows.
     - Not built yet, listed in signoff/pending as int1_layout.
