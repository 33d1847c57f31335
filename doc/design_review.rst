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
       33 min 26 s in four runs since, so at times above the 30 minutes that CI aims at. The runs keep
       all eight cores busy (244 min of run time in 31 min in the first such run), and a whole-circuit
       run beside seven others takes about twice its time alone.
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

       That is about 30 min on 8 cores before and 22 min after, estimated. The first whole run on the
       new benches, with ten more wake-up runs for the middle-load rows, took 24 min 15 s (CI on a fresh
       clone at f44f810, 2026-12-26).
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
     - Not fixed. It shares its corner with M2 and M3. The third plan's first cut, which is not in
       the design, met it with a W/L 2 pair on a 3 uA tail (+129 mV).
     - regulation bench prints the tail's headroom: row tail_headroom, -14.8 mV at ss_cold, 5 mA. Open
       and listed.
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
       phase below -180 degrees still reads as a negative margin. A crossover between 0 and +180 degrees
       read above 180 degrees; the margin is now the phase's distance from 180 degrees (a test case
       crosses at +149.88 degrees and reads 30.12).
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

Review of the third plan (N)
----------------------------

The third plan (spike detectors on PG with a hand-over into the amplifier's output, the copy at the pass
device's VSD, the headroom at ss_cold) was read against the specification with figures from its own
probes. Its findings, and what became of them in the first cut of that plan (design notes, "The loop's
third plan: a first integrated cut, not in the design"). That cut is not in the design, so no row of
the sign-off covers these findings yet; the figures below come from its probes and bench runs on scratch
copies.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 28 31

   * - #
     - failing case
     - severity
     - fix in the design
     - test and result
   * - N1
     - The matched copy, a wider CS device and a pair of lower VSG each raise the compensation loop's
       gain at the middle loads; the matched copy alone left 34 degrees at ss_cold, 200 uA.
     - high
     - In the cut: the rise was 11 to 22 dB, not the plan's 1 to 3.3. A lead behind the amplifier's
       output capacitor (120 pF behind 0.54 kohm, 10 pF direct, 130 pF in all), Cc 6 pF and a fold
       gain of 0.75 held it. Not in the design.
     - stability bench, 25 points, extracted: 47.0 degrees worst (ss_cold, 200 uA) in the cut. The
       design's own margin is unchanged (phase_margin row).
   * - N2
     - An active detector overrides the follower, and its loop through the bare PG has 10 to 28
       degrees without a lead.
     - high
     - In the cut: the plan's lead into the mirror has the wrong sign, so a 5 pF capacitor from VOUT was
       switched onto PG while a detector is active. It gives 52 to 73 degrees at 5 mA but 0.3 to 34
       degrees from 50 uA to 1 mA, where its zero lies above the crossover. Not solved.
     - stability bench's breaks at the detectors' working point (in the cut only): open. Listed under
       the load-step rows.
   * - N3
     - Detectors enabled at PGOOD start with their coupling nodes far from bias, so the first step
       after a wake-up sees no detector.
     - high
     - In the cut: each coupling node held by a follower of its replica, stiff both ways, until one
       clock after the enable; 0.1 to 16.6 mV from the replicas at the first edge.
     - load-step bench's print of the offsets at the first edge (in the cut only).
   * - N4
     - The rise detector cannot catch the overshoot after an overload.
     - medium (outside the load range)
     - Kept as its own item; the cells are unchanged since its last record.
     - listed (overload recovery).
   * - N5
     - A hand-over fed from the detectors puts their rest current into the amplifier's output, an
       offset of 13 to 20 nA a millivolt.
     - high
     - In the cut: at most 0.62 nA into the amplifier's output and 0.83 nA onto PG at rest (ff_hot),
       from the cell's operating point.
     - in the cut only; the regulation bench's print of that current was not run there.

Review of the third plan's first cut (C)
----------------------------------------

The two halves of the cut were put together and read by a reviewer with no part in them, with the
project's benches on the schematic at single corners and a waveform probe at ss_cold, 2026-12-26.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 28 31

   * - #
     - failing case
     - severity
     - fix in the design
     - test and result
   * - C1
     - Wake-up at ss_cold, 0.5 mA: the loop comes in with the CS stage's output slewing from VIN, the
       pass device switches on late and hard, and VOUT rings; 1.546 V with a PGOOD at 0.684 V in the
       cut. The cells in the design overshoot there too, to 1.330 V.
     - high
     - No fixed preset served every corner in the cut (design notes). A preset that tracks the pass
       device's threshold is to be reviewed. New rows for the middle loads.
     - wakeup bench at 0.5 and 2 mA, rows wakeup_overshoot_midload (1.330 V at ss_cold, 0.5 mA; open
       and listed) and pgood_wakeup_midload (met).
   * - C2
     - The first step at ss_cold found the dip detector's coupling node 308 mV off its replica: the tie
       pulled one way only, and the wake-up's ringing pumped the node.
     - high
     - Ties through followers of the replicas (see N3), in the cut.
     - in the cut only.
   * - C3
     - The detectors' lead switch chattered at about 12 MHz, and its open plate rose above VIN.
     - medium
     - A minimum on-time of about 1 us and the open plate held at VIN while tied, in the cut.
     - in the cut only (clock-stop and load-step probes).
   * - C4
     - The hand-over, sized for a 60 pF amplifier output, drove 150 pF: the steps settled in 4.3 to 7
       us.
     - high
     - Hand-over scaled to 12 bias units for 130 pF in the cut; the light step still took 3.0 to 6.1
       us.
     - load-step bench in the cut; rows load_step_settle and load_step_light_settle open and listed.
   * - C5
     - Phase margin of the integrated cut 35.2 to 43.4 degrees at tt and ss_hot.
     - high
     - Met in the cut after N1's changes (47.0 degrees worst).
     - stability bench in the cut.
   * - C6
     - Supply rejection at ss_cold 26 dB.
     - high
     - Not met in the cut (26.8 dB; 30.0 dB with a 160 um CS device on the schematic, margins not
       checked).
     - psrr bench; row psrr_10k open and listed.
   * - C7
     - A 1 um by 16 um PMOS source in the cut was rejected by the kit's model check, which the
       sign-off's runs skip; ldo_bias's XM1 in the design is rejected the same way.
     - low
     - Series units in the cut. ldo_bias's XM1 is listed.
     - a bare ngspice run of the device (Pclm not positive at tt); listed.
   * - C8
     - Reported after this review: C1's ringing exceeds 1.26 V at ss_cold from about 0.15 to 0.5 mA, and
       at ss, 1.98 V, -40 C from 0.1 to 1 mA; PGOOD can rise during it.
     - high
     - As C1.
     - listed (wakeup_overshoot_midload).
