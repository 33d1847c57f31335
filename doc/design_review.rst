Design review
=============

The plan of the regulator was reviewed twice by reading and hand calculation, and its re-planned loop
was reviewed on the landed schematic (findings L1 to L5, and the review of the second plan, M). This page
keeps the result: each failing case that held, how severe it is, what the design does about it, and the
bench and row that cover it. It cites rows by name; their figures are in the README's results table,
from the run named there, and in the design notes.

Severity: *high* breaks a binding row of the specification at some corner; *medium* breaks a mode or a
condition of use, or the CI budget; *low* concerns a stretch row.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 28 31

   * - #
     - failing case
     - severity
     - fix in the design
     - test and result
   * - R1
     - Miller compensation onto the CS output needs about 0.5 nF, so the margin at 50 uA and the load
       release fail at every corner.
     - high
     - Indirect compensation. The first form, Cc from VOUT into the mirror node through a
       common-gate buffer, did not work (second review, case 1, and L1 below); Cc now enters the inner
       node of a split-length mirror device, and a 1:60 copy of the pass device lowers the gain to PG as
       the load rises.
     - stability bench at four loads, four breaks, every corner: row phase_margin. Met (results
       table).
   * - R2
     - PG cannot reach 0.65 V at 1.62 V, ss, -40 C, so VOUT drops out at 5 mA.
     - high
     - Follower W/L 1200 (pfet_01v8_lvt), pass device 12000 um at L = 0.17 um, sized at PG = 0.65 V.
     - regulation bench: rows vout_corners and vout_mismatch hold; the CS device's headroom at
       ss_cold, 5 mA does not (rows cs_headroom and psrr_10k, open and listed; see L2).
   * - R3
     - With only PG clamped during BIAS and PRE, the follower conducts into the clamp (crowbar) or the
       pass device is half on.
     - high
     - loop_en low pulls the follower's gate to VIN and cuts the CS device; PG keeps a keeper.
     - wakeup bench prints the peak VIN current before loop_en (averaged over a clock period) and the
       highest VOUT before loop_en, as figures that no row judges; the crowbar would show in the iq and
       wakeup_time rows, which hold. At ff_hot, 50 uA the pass device's leakage lifts VOUT to about 0.3
       V before loop_en (design notes).
   * - R4
     - The staircase leaves Ctop/(Ctop + C1) of the error each clock; at Ctop/C1 = 3 wake-up takes 19 to
       20.5 us.
     - high
     - Ctop/C1 = 2, VFB tied to VREF from OFF through PRE.
     - row wakeup_time at every corner. Holds.
   * - R5
     - VFB floats during OFF and follows VOUT to 0 V, so the loop starts from saturation with the pass
       device fully on.
     - high
     - VFB tied to VREF from OFF through PRE.
     - rows wakeup_overshoot (50 uA, every corner) and the modes bench's rows (EN toggled low for 3 us
       while VOUT is charged, and a VIN ramp with EN low). Holds.
   * - R6
     - A registered count and flag make PGOOD 5.5 us late, and a clocked comparator resets on the edge
       that the logic samples.
     - high
     - PGOOD clears on the edge that samples the fourth low decision; the decision is held in an SR
       latch through the comparator's reset.
     - pgood bench, with drops 10 ns after a rising and 10 ns after a falling CLK edge: row
       pgood_drop at every corner. Holds.
   * - R7
     - With EN high while VIN ramps, the flip-flops start in any state.
     - medium
     - EN is the macro's reset and stays low until VIN reaches 1.62 V (condition of use).
     - reset test in Icarus (every output known after EN low) and the modes bench's VIN ramp with EN
       low, then EN high: the wake-up that follows meets the wake-up limits at every corner. With EN
       low, PGOOD stood above half of VIN for part of the ramp at ss_cold and ff_cold, while VIN was
       below 0.74 V and the kit's gates were not yet working; a pull-down of about 3 Mohm at PGOOD now
       holds it low (design notes, "PGOOD above half of VIN on a slow supply ramp"), judged by the row
       modes_ramp_pgood_low at every corner. Holds.
   * - R8
     - PGOOD stays high if CLK stops, however far VOUT falls.
     - medium
     - CLK must run whenever EN is high (condition of use in the README); a clock-loss detector is
       further work.
     - The real-number model's 1 ms record (`make model-records`) stops the clock low and high for 50 us
       each and lets EN fall with the clock stopped: the sequencer holds its step and PGOOD, and EN
       still resets it at once. A stopped clock with VOUT falling is outside the conditions of use;
       not tested further.
   * - R9
     - About 110 whole-circuit transients at 1.5 to 3 min each miss CI's 30 minutes.
     - medium
     - Only measured nodes are saved; runs go in parallel, one ngspice thread each. The long benches'
       windows end where their measures have what they need, and their steps are limited to 20 or
       50 ns where that moves no figure: the regulation bench judges VOUT at the first settled pause
       from 30 us on (35 us at ss_cold, 5 mA, was 50), the wake-up pauses at 25 us, the ripple window
       is 35 to 40 us, and the PGOOD bench runs its fast drops first and stops at the trip on its
       slow fall (design notes, "CI time: over 30 minutes with the long benches' windows").
     - CI's total time is printed by CI and given under the README's results table: 20 to 25 min
       before the model's bench, the flow and two more planted faults came in, 24 min 6 s to
       33 min 26 s in four runs since, so at times above the 30 minutes that CI aims at. The runs keep all eight cores busy (244 min of run time
       in 31 min in the first such run), and a whole-circuit run beside seven others takes about twice its time alone.
       Each bench timed alone at its slowest corner (one job, `signoff sim`, figures before and after
       in the design notes), times the runs of a whole sign-off:

       .. list-table::
          :header-rows: 1

          * - bench
            - runs
            - s a run, before
            - CPU min, before
            - s a run, after
            - CPU min, after
          * - regulation
            - 70
            - 93
            - 108.4
            - 65
            - 75.8
          * - wakeup
            - 30
            - 72
            - 36.2
            - 50
            - 25.2
          * - pgood
            - 35
            - 54
            - 31.5
            - 30
            - 17.3
          * - load_step
            - 5
            - 163
            - 13.6
            - 147
            - 12.2
          * - modes
            - 5
            - 136
            - 11.3
            - 136
            - 11.3
          * - ripple
            - 5
            - 118
            - 9.8
            - 79
            - 6.6
          * - line_step
            - 5
            - 103
            - 8.6
            - 85
            - 7.1
          * - model
            - 5
            - 87
            - 7.2
            - 63
            - 5.2
          * - stability, psrr, bias_start
            - 30
            - 5
            - 2.6
            - 5
            - 2.6
          * - iq, powerdown, logic, flow
            - 4
            - 40
            - 2.7
            - 40
            - 2.7
          * - faults (pgood, wake-up, logic)
            - 12
            - 54
            - 10.7
            - 32
            - 6.4
          * - all
            - 206
            -
            - 243
            -
            - 172

       That is about 30 min on 8 cores before and 22 min after, estimated; no whole sign-off run has
       been made on the new benches yet.
   * - R10
     - The pass device's off-leakage at ff, 125 C, 1.98 V may reach 2 to 10 uA against the 5 uA stretch
       row.
     - low
     - L = 0.17 um in place of 0.15 um (13 uA at VOUT = 1.2 V instead of 170 uA).
     - powerdown bench at ff_hot: the device leaks more at the larger drain voltage of power-down than
       the 50 uA sink takes. Stretch row powerdown_current, unmet and listed.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 28 31

   * - #
     - failing case
     - severity
     - fix in the design
     - test and result
   * - 1
     - The loop through Cc (mirror, CS stage, follower, pass device) has its own gain of thousands and
       three or more poles, so it oscillates far above the main loop's crossover.
     - high
     - Re-planned twice: first a resistor-loaded CS stage with a large capacitor at the amplifier's
       output, which did not hold (L1); now the loop of the design notes' section "The loop,
       re-planned".
     - Held for the first cut: 80 dB of gain in that loop, crossing unity near 70 to 90 MHz with over
       400 degrees of lag. Now the stability bench breaks the loop inside it (L1 below): row
       phase_margin. Met.
   * - 2
     - A break at VFB alone leaves the Cc loop closed and reports about 90 degrees while the circuit
       oscillates, and no transient row starts at 50 uA.
     - high
     - The stability bench breaks the loop at VFB and between the amplifier's output and the CS gate,
       and reports the worse margin. The load-step bench adds a step from 50 uA to 5 mA and back, judged
       by two rows of the project's configuration.
     - Held for the first cut: the VFB break alone read over 90 degrees while the Cc loop crossed unity
       near 70 to 90 MHz with over 400 degrees of lag (design notes). The bench now has four breaks
       and reports the worst. Rows phase_margin (met), load_step_light_dv and load_step_light_settle
       (open and listed).
   * - 3
     - The amplifier's offset at loop_en turns the pass device hard on at ff and 50 uA, and VOUT
       overshoots 1.26 V.
     - high
     - The amplifier's output is preset during PRE from a copy of the CS device, so that the pass
       device is off when RUN starts, and the follower's sink (80 uA) limits how fast PG can fall.
       The wake-up row also runs 10 mismatch seeds at ff_cold and ff_hot, 50 uA, as a row of the
       project's configuration.
     - Held in nominal runs before the preset was corrected (design notes). Rows wakeup_overshoot and
       wakeup_overshoot_seeds. Fixed.
   * - 4
     - The PGOOD comparator has no offset budget or mismatch run, so PGOOD can stay high below 1.06 V.
     - high
     - Budget: comparator and divider together within 13 mV at the tap at 3 sigma, that is 8 mV of
       VOUT at 1 sigma. Rows of the project's configuration run trip_v over 30 fixed seeds at tt,
       within the window, and its spread.
     - rows pgood_threshold_seeds and pgood_threshold_sigma (30 seeds at tt). Holds.

Review of the re-planned loop (L)
---------------------------------

The specification's design review measured the first transistor cut's loop on its schematic and found
L1 to L5. Each is answered by the second plan (design notes, "The loop, re-planned", with its pole table)
and covered by the run named here.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 28 31

   * - #
     - failing case
     - severity
     - fix in the design
     - test and result
   * - L1
     - With k = (Cc / C_o) A fixed, the compensation loop's crossover f_i = k gm_p / (2 pi C_L) rises
       about 60 times from 50 uA to 5 mA and lands above every pole inside that loop.
     - high
     - Cc into the inner node of a split-length mirror device (a low-impedance point, its pole near
       4 MHz); a 1:60 copy of the pass device at the CS output, so the gain A from the amplifier's
       output to PG, and with it k, falls about nine times as the load rises. At 5 mA the compensation
       loop no longer closes.
     - stability bench: a third break inside the compensation loop (VOUT to Cc) and a fourth that
       opens the copy's local loop, at four loads and every corner; the worst of all breaks is row
       phase_margin. Met (results table). The pole table and the ratio f_i / f_u are in the design
       notes.
   * - L2
     - A load-tracking follower alone cannot keep PG ahead at ss, -40 C, and the CS device falls into
       triode at 5 mA.
     - high
     - Not fixed. With the copy, the CS device also carries the copy's current at 5 mA and sits deeper
       in triode at ss_cold; wider CS, follower and pass devices raised the loop gain there but broke
       VOUT and the margin at other corners (design notes, "Headroom of the CS device at ss_cold, 5 mA").
     - regulation bench prints the CS device's and the follower's vds - vdsat at 5 mA; rows
       cs_headroom and follower_headroom of the project's configuration, every corner. cs_headroom open
       and listed.
   * - L3
     - The landed cells already drew about 136 uA at 50 uA; the plan's additions would pass 150 uA.
     - high
     - The common-gate buffer is gone; the copy draws about 1 uA at 50 uA. The per-block table at
       50 uA, tt, is in the design notes.
     - row iq at tt. Met.
   * - L4
     - A common-gate bias entering the mirror node from one device and leaving through another adds its
       mismatch as input offset, 12 to 38 mV at VOUT.
     - high
     - No bias passes the mirror node: Cc enters the split node of the diode side, with no current of
       its own. The input pair is sized for the offset budget.
     - row vout_mismatch, 30 seeds at ss_cold and ss_hot, 5 mA. Met.
   * - L5
     - The plan's 45 dB loop gain at 10 kHz contradicted its own crossover and Cc range, and ignored the
       rejection of the compensation loop.
     - high
     - Not met by the re-plan: the main loop's gain at 10 kHz fell (the pair's gm is lower and A falls
       at heavy load). The attempts to raise it are in the design notes.
     - psrr bench: row psrr_10k at every corner. Open and listed.

Review of the second plan (M)
-----------------------------

The second plan was tried on the landed schematic (the two drawn leaves taken from their extraction,
input pair W/L 6/12) by a review with no part in the plan, with the project's benches at single corners
and operating-point, small-signal and kick probes built on the stability bench's loop, outside CI, on
2026-12-25. The review did not run the load steps, ripple, line step or pgood benches, the wake-up at corners
other than ss_cold and ss_hot, ss_hot regulation with mismatch, the crossings X2 and X3, or any
transient start-up from a forced state. Its findings:

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 28 31

   * - #
     - failing case
     - severity
     - fix in the design
     - test and result
   * - M1
     - At ss, -40 C, 1.62 V the amplifier's tail is in triode at every load (vds of 74 mV in magnitude
       against 92 mV of vdsat): the pair needs 0.95 V of VSG against 1.02 V of VIN - VREF. The tail runs 17% below its
       bias and passes 0.40 of VIN's ripple to its node. The earlier W/L 4/8 pair was the same.
     - high (adds to the supply rejection at ss_cold)
     - Not fixed. It shares its corner with M2 and M3.
     - operating-point probe at ss_cold; no row. Listed among the open items.
   * - M2
     - Supply rejection at 10 kHz, 5 mA: VIN's ripple is amplified at ss_cold (-9.9 dB), and the other
       corners miss the row by 8.5 to 12.8 dB. With the main loop opened, PG follows only 0.555 of VIN
       at ss_cold against 0.98 at tt, because the CS device in triode holds CSO and the copy feeds it
       from VIN.
     - high
     - Not fixed. Four sizing attempts are recorded (design notes, "Supply rejection at 10 kHz:
       attempts"), and the analysis there shows what the plan limits.
     - psrr bench, row psrr_10k at every corner. Open and listed.
   * - M3
     - VOUT at ss_cold, 5 mA sat 21.6 mV low (1.1784 V nominal) against the plan's 2 mV of finite-gain
       error: the gain from the amplifier's output to PG is 0.6 there. The 30 seeds passed with the
       worst 3.9 mV inside the limit; the mean less 3 sigma (6.19 mV a sigma) lay below it.
     - high
     - Part of it was the bench: VOUT was read at 30 us, still rising. The regulation bench now runs to
       50 us and judges only a settled VOUT; the nominal is 1.1878 V there, 12.2 mV low (design notes,
       "Ripple, regulation and wake-up benches read VOUT before it had settled"). The rest shares its
       cause with M2 and the CS headroom (the copy's current at ss, -40 C) and is not fixed.
     - row vout_mismatch at ss_cold and ss_hot (results table) and cs_headroom (open and listed).
   * - M4
     - The stability bench read 424 degrees for the copy's local loop at ss_hot, 5 mA: that break's
       phase rises through +180 degrees at a 27 dB gain peak, and the unwrapped phase carried an extra
       360 degrees to the crossover. A closed-loop kick showed the loop stable, with 64 degrees.
     - medium (a figure that could pass unseen)
     - The bench now reads a phase above +180 degrees at a crossover as that angle less 360 degrees; a
       phase below -180 degrees still reads as a negative margin.
     - stability bench at ss_hot (see the design notes' entry for the run), and a unit test of the
       bench's reading lines on transfer functions with margins worked by hand (two poles, three poles
       past -180 degrees, a high-pass break whose phase rises through +180 degrees at a 28 dB peak, a
       break with no crossover and one with garbled data), in `make test-scripts`.
   * - M5
     - At 50 uA the compensation loop crosses only 2.40 to 2.59 times above the main loop at tt, ss_hot
       and ff_cold, where the plan asks for 3; the margin goal of 54 degrees is missed at ff_hot, 50 uA
       (49.6) and ss_cold, 200 uA (50.7).
     - medium (the row of 45 degrees holds)
     - Not changed; the plan's ratio stands as a goal.
     - stability bench, row phase_margin. Met.
   * - M6
     - At X1 (ss, 1.98 V, -40 C) the margin at 200 uA is 40.8 degrees and at 1 mA the Cc branch's pole
       (3.9 MHz) lies below twice the compensation loop's crossover (5.0 MHz). At X4 (ss, 1.62 V,
       -40 C, low resistors) VOUT is 1.163 V at 5 mA; at the locked ss_cold corner the regulator drops
       out between 6 and 7 mA.
     - high (at crossings of the ranges that the five corners do not visit)
     - Both crossings were recorded before (design notes, "Crossings of the ranges"). X4 is met since
       the wake-up change of the design notes' "Wake-up at ss, -40 C, 5 mA: 27.3 us, then 19.1 us":
       VOUT 1.1916 V at 5 mA. X1 is not fixed (40.45 degrees at 200 uA) and stands among the open items.
     - stability and regulation benches at X1 and X4 (scratch configuration outside CI). X1 listed.
   * - M7
     - At ss_cold, 5 mA the wake-up takes 27.3 us, and the bench printed no settling time: VOUT entered
       the 2% band at 28.3 us, too close to the end of its 30 us run.
     - high
     - The main loop crosses near 25 kHz there with the CS device in triode (the cause of M2 and M3).
       The bench now runs to 40 us and printed the 27.3 us. Fixed after seven attempts (design notes,
       "Wake-up at ss, -40 C, 5 mA: 27.3 us, then 19.1 us"): the follower's bias halved, the CS
       switch 40 um wide and the amplifier's output capacitor 60 pF give 19.06 us at ss_cold, 5 mA,
       with the margin at ss_cold, 200 uA at 49.56 degrees (wakeup and stability benches).
     - wakeup bench, row wakeup_time at every corner (results table).
   * - M8
     - The quiescent current at tt, 50 uA is 130.4 uA against the plan's budget of 120 uA (the
       specification's 150 uA row is met).
     - low (a budget of the plan, not a row)
     - Not changed for this finding. The wake-up change (design notes, "Wake-up at ss, -40 C, 5 mA:
       27.3 us, then 19.1 us") halved the follower's bias, and the figure was 107.0 uA since, and is
       107.7 uA with PGOOD's pull-down (R7).
     - iq bench, row iq. Met.

Cases that held in this review: the phase margin at the twenty load and corner points (49.6 to 86.7
degrees); the copy's local loop under a closed-loop kick at ss_hot, 5 mA; one operating point from
forced starting states (a DC search at ss_cold, 5 mA and ff_hot, 50 uA, not a transient start-up); the
follower's headroom; the ranges of CSO (0.08 to 1.89 V) and of the amplifier's output (0.52 to 1.12 V);
the wake-up at ss_hot, 5 mA (16.7 us).
