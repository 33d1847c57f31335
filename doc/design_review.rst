Design review
=============

The plan of the regulator was reviewed twice by reading and hand calculation. This page keeps the
result: each failing case that held for the plan, how severe it is, what the design does about it, and
the bench or run that covers it, with what that run shows today. Figures are from the schematic (ngspice
on the kit's continuous models) at the corners of the specification, with no mismatch unless a row says
so, from the runs named in the README's results table.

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
     - Indirect compensation: Cc (2 pF) from VOUT into the amplifier's mirror node through a
       common-gate buffer. The second review's first case showed that this alone does not work; see
       case 1 below.
     - stability bench at four loads and every corner: 14 to 37 degrees at the worst load of each
       corner, below the 45 of the row. Open and listed.
   * - R2
     - PG cannot reach 0.65 V at 1.62 V, ss, -40 C, so VOUT drops out at 5 mA.
     - high
     - Follower W/L 1200 (pfet_01v8_lvt), pass device 12000 um at L = 0.17 um, sized at PG = 0.65 V.
     - regulation bench prints PG and the CS output. At ss_cold and 5 mA VOUT is 1.194 V, PG 0.654 V,
       and the CS output sits at 0.097 V, below the plan's 0.15 V floor, so the CS device is in triode
       and the 10 kHz supply rejection at that corner is only 7.8 dB. Open and listed (psrr_10k).
   * - R3
     - With only PG clamped during BIAS and PRE, the follower conducts into the clamp (crowbar) or the
       pass device is half on.
     - high
     - loop_en low pulls the follower's gate to VIN and cuts the CS device; PG keeps a keeper.
     - wakeup bench prints the peak VIN current before loop_en (0.03 to 0.16 mA, averaged over a clock)
       and the highest VOUT before loop_en (below 6 mV at every corner but ff_hot at 50 uA, where the
       pass device's leakage lifts VOUT to 0.34 V). Holds.
   * - R4
     - The staircase leaves Ctop/(Ctop + C1) of the error each clock; at Ctop/C1 = 3 wake-up takes 19 to
       20.5 us.
     - high
     - Ctop/C1 = 2, VFB tied to VREF from OFF through PRE.
     - wakeup_time at every corner: 14.8 to 16.1 us against 20. Holds.
   * - R5
     - VFB floats during OFF and follows VOUT to 0 V, so the loop starts from saturation with the pass
       device fully on.
     - high
     - VFB tied to VREF from OFF through PRE.
     - wakeup_overshoot at 50 uA, every corner, and the modes bench (EN toggled low for 3 us while VOUT
       is charged, and a VIN ramp with EN low): highest VOUT 1.222 V, and VOUT within 2% 15.6 us after
       EN rises again at worst. Holds.
   * - R6
     - A registered count and flag make PGOOD 5.5 us late, and a clocked comparator resets on the edge
       that the logic samples.
     - high
     - PGOOD clears on the edge that samples the fourth low decision; the decision is held in an SR
       latch through the comparator's reset.
     - pgood bench, drops 10 ns after a rising and 10 ns after a falling CLK edge: 4.49 us against 5 at
       every corner. Holds.
   * - R7
     - With EN high while VIN ramps, the flip-flops start in any state.
     - medium
     - EN is the macro's reset and stays low until VIN reaches 1.62 V (condition of use).
     - reset test in Icarus (every output known after EN low) and the modes bench's VIN ramp with EN
       low, then EN high: the wake-up that follows meets the wake-up limits at every corner. With EN
       low, PGOOD stands above half of VIN for part of the ramp at ss_cold and ff_cold, while VIN is
       below 0.74 V and the kit's gates are not yet working. Holds for the sequencer; the early PGOOD
       is open and listed.
   * - R8
     - PGOOD stays high if CLK stops, however far VOUT falls.
     - medium
     - CLK must run whenever EN is high (condition of use in the README); a clock-loss detector is
       further work.
     - The model that is to cover a stopped clock is not built yet; listed.
   * - R9
     - About 110 whole-circuit transients at 1.5 to 3 min each miss CI's 30 minutes.
     - medium
     - Only measured nodes are saved; runs go in parallel, one ngspice thread each.
     - One whole-circuit run (regulation, ss_cold, 30 us) takes about 25 s on one core, and the whole
       sign-off about 8 minutes on 8 cores. CI's total time is in the README. Holds.
   * - R10
     - The pass device's off-leakage at ff, 125 C, 1.98 V may reach 2 to 10 uA against the 5 uA stretch
       row.
     - low
     - L = 0.17 um in place of 0.15 um (13 uA at VOUT = 1.2 V instead of 170 uA).
     - powerdown bench at ff_hot: 51 uA with VOUT held near 0.3 V by a 50 uA sink, because the device
       leaks more at the larger drain voltage of power-down. The stretch row stays unmet and listed.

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
     - Re-planned: the CS stage has a 5 kohm resistor load (gain about 5, its pole above 30 MHz) and a
       100 pF MOS capacitor at the amplifier's output is the Cc loop's one dominant pole.
     - Held for the first cut: 80 dB of gain in that loop, crossing unity near 70 to 90 MHz with over
       400 degrees of lag. After the re-plan the regulation and wake-up benches settle at every corner
       at 50 uA and 5 mA, but the margin is 14 to 37 degrees at the worst load of each corner (stability
       bench, the worse of the two breaks). Still open and listed.
   * - 2
     - A break at VFB alone leaves the Cc loop closed and reports about 90 degrees while the circuit
       oscillates, and no transient row starts at 50 uA.
     - high
     - The stability bench breaks the loop at VFB and between the amplifier's output and the CS gate,
       and reports the worse margin. The load-step bench adds a step from 50 uA to 5 mA and back, judged
       by two rows of the project's configuration.
     - Held for the first cut: the VFB break alone read over 90 degrees while the Cc loop crossed unity
       near 70 to 90 MHz with over 400 degrees of lag (design notes). In the present design the VFB
       break alone reads 27 to 110 degrees and the CS-gate break 14 to 87 over loads and corners, and
       the worse is the figure. The light step fails (0.9 to 1.2 V of excursion, and at ff_hot VOUT is
       not back in regulation 7 us after the release). Fixed in the benches; the figures stay open and
       listed.
   * - 3
     - The amplifier's offset at loop_en turns the pass device hard on at ff and 50 uA, and VOUT
       overshoots 1.26 V.
     - high
     - The amplifier's output is preset during PRE from a copy of the CS device, so that the pass
       device is off when RUN starts, and the follower's sink (80 uA) limits how fast PG can fall.
       The wake-up row also runs 10 mismatch seeds at ff_cold and ff_hot, 50 uA, as a row of the
       project's configuration.
     - Held in nominal runs: 1.97 V at ff_hot and 1.61 V at ss_cold before the preset was corrected.
       After it, 1.221 V at worst without mismatch and 1.242 V over the 20 seeds (ff_hot, 50 uA).
       Fixed.
   * - 4
     - The PGOOD comparator has no offset budget or mismatch run, so PGOOD can stay high below 1.06 V.
     - high
     - Budget: comparator and divider together within 13 mV at the tap at 3 sigma, that is 8 mV of
       VOUT at 1 sigma. Rows of the project's configuration run trip_v over 30 fixed seeds at tt,
       within the window, and its spread.
     - 30 seeds at tt: trip from 1.094 to 1.114 V, sigma 5.3 mV against 8 mV. The circuit meets the
       budget; the rows that hold it are new.
