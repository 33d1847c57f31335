# Design notes

Failures met while bringing up the first transistor-level cut, each with its cause and the fix. Every
figure here is from the schematic (ngspice on the kit's continuous models), from a `signoff sim` run of
the bench that the note names, at the corner it names and without mismatch unless it says so. Figures of
the present design are in the README's results table.

## Pass device leaks more than the lightest load at ff, 125 C
At L = 0.15 um the pfet_01v8 pass device (6000 um) carried 87 uA at ff, 125 C, 1.98 V with its gate at
VIN and VOUT at 1.2 V, so a 50 uA load lifted VOUT to 1.89 V whatever the loop did. The sweep that found
it is a DC run of the device alone. L = 0.16 still leaked 25 uA for 6000 um, L = 0.17 only 6.6 uA, while
the drive at ss, -40 C, PG = 0.65 V fell to 0.52 of that at L = 0.15. The pass device is now 12000 um at
L = 0.17 (5.3 mA at PG = 0.65 V, VIN = 1.62 V, ss, -40 C; 13 uA off-leakage at ff, 125 C). Its gate
capacitance is about twice that of the first size, which lowers the PG pole.

## Source follower cannot let PG reach VIN at ff, 125 C
The pfet_01v8_lvt follower at L = 0.35 um, W/L = 800, conducted 33 uA with its gate 0.1 V above its
source at ff, 125 C, so PG stopped at VIN - 0.11 V with the CS stage off and the pass device on. At
L = 0.5 um the same device lets PG rise to within 35 mV of VIN. To keep PG down to 0.65 V at ss, -40 C with
the CS stage at its floor, the follower is now W/L = 1200 (600/0.5).

## Error amplifier offset from the common-gate buffer's bias
The first buffer was an NMOS common-gate device with its gate on VBN; its source sat at 0.12 V, which
pushed its 2 uA sink into triode, and the missing current unbalanced the mirror: 22 mV at the input
(1.155 V at VOUT, typical). The buffer is now a wide pfet_01v8_lvt with its gate on the mirror node and its
source fed from VIN, and the sink that returns its bias works at the mirror node's 0.55 V. The input pair
moved from L = 1 to L = 2 um, which raised the amplifier's gain from about 20 to several hundred.

## The Cc loop: the second review's first case holds
With a current-source-loaded CS stage (gain about 50) the loop gain seen at the OTA output was 80 dB, flat
to 3 MHz, and crossed unity near 70 to 90 MHz with more than 400 degrees of lag, while a break at VFB alone
reported over 90 degrees. The CS stage was then given a resistor load (5 kohm, gain about 5 and its pole
above 30 MHz), and a 100 pF MOS capacitor at the OTA output was to be the Cc loop's one dominant pole. Three sweeps of
the compensation (Cc 0.5 to 5 pF, OTA-output capacitance 5 to 150 pF, tail 1 to 10 uA, CS load 5 to
20 kohm, buffer bias 0.5 to 8 uA) found no setting with 45 degrees at both 50 uA and 5 mA that also kept
the output slew needed for wake-up and load steps: the pass device's gm changes about 40 times over the
load range, while the PG pole and the Cc zero stay put. With the 10 kohm CS load of the next note and a
4 uA tail, Cc of 1 and 4 pF in place of 2 pF gave a worst margin of 15 and 7 degrees at tt and ss_cold
(stability bench), against 14 for 2 pF. The loop was then re-planned; see "The loop, re-planned".

## Wake-up stalled with the error amplifier at a rail
With VFB tied to VREF and the loop open, the amplifier's offset drove its output to the rail during PRE,
and at RUN its 1 uA tail slewed the output node at 0.02 V/us: VOUT had not left 0 V 10 us into RUN. The
output is now preset while PRE is high: a current source feeds a diode-connected copy of the CS device,
so the output waits near the CS stage's threshold and RUN starts without a long slew.

## Preset switch could not pass the preset level at ss, -40 C
In the first preset the switch sat between the amplifier's output and the diode's drain, an NMOS with its
gate at VIN. At ss, -40 C, 1.62 V, the diode stood at 0.70 V, the switch's threshold with that source
voltage was above its 0.92 V of gate drive, and the 20 uA went into the 100 pF node instead: the output
ran on to 0.94 V by the end of PRE. At RUN the CS stage then sank several hundred uA, PG fell to 0.73 V
in 150 ns and VOUT reached 1.61 V at 50 uA (wakeup bench, ss_cold and ss_hot, schematic). The switch now
lies in the diode's source, at VSS, where it has the whole of VIN as drive.

## Preset left the pass device on at ff, 125 C
The preset first aimed at 60 uA in the CS stage (a diode a third of its width). At ff, 125 C, 1.98 V that
leaves PG only 0.27 V below VIN, where the 12000 um pass device already carries milliamperes, so at
50 uA VOUT rose to 1.97 V at RUN (the second review's third case, in a nominal run). The preset now asks
for about 0.1 V across the CS stage's load, so PG waits within about 0.1 V of VIN at every corner. With
the old 2 uA tail the amplifier's output then took too long to reach the drive that 5 mA needs at ss,
-40 C (VOUT 1.162 V at 30 us), so the tail is now 4 uA. Three variants were compared at ss_cold and
ff_hot (CS load 10 kohm, a follower of twice the width, and the 4 uA tail); the tail was kept. A half-width
preset copy with the 10 kohm load first doubled the CS current instead of halving it, and VOUT rose to
1.98 V at ff_hot; the copy is now twice the CS device's width.

## Quiescent current over budget in the CS stage
The quiescent current was 200 uA at typical and 50 uA against 150 uA. Probes in each block's VIN showed
187 uA in ldo_buf, most of it in the CS stage's 5 kohm load, which has to drop the pass device's VSG plus
the follower's (0.77 V at that load). The load became 10 kohm, and the quiescent current 130 uA. The CS
stage's gain doubles, which raised the 10 kHz supply rejection by 1.4 to 3 dB at four corners and cut the
0.5 to 5 mA step's excursion, but lowered the phase margin at the worst point from 21 to 14 degrees.

## PG left below VIN during BIAS and PRE at ff, 125 C
With loop_en low the keeper held PG only to 21 mV below VIN at ff, 125 C against the follower's leakage
into its bias sink, and the pass device charged VOUT to 0.51 V at 50 uA before RUN. The loop then started
from above the staircase, VOUT overshot and fell back, and PGOOD rose with VOUT at 1.070 V, below the row's
1.080 V. The keeper is now 20 um wide: VOUT waits at 0.35 V and PGOOD rises at 1.220 V (wakeup bench,
ff_hot, 50 uA, schematic).

## Operating point with hundreds of volts on the PGOOD divider
One mismatch sample at ss, 125 C ended with VOUT at -0.91 V and PGOOD high, and others stopped on an
overflow in the divider's top segment (regulation bench, the vout_mismatch row's seeds). At the operating
point ngspice reported a singular matrix in the PGOOD divider and fell back on gmin stepping, which
settled on a false solution with up to 1500 V along the chain. The xhigh_po model's resistance depends on
the voltage across it and turns negative beyond about 66 V a segment, so such a solution holds. Moving the
divider's cut from its bottom to its top made the same happen in a nominal run, and source stepping in
place of gmin stepping still overflowed in 10 of 60 seeds. The divider was then moved to res_high_po, whose model
is linear.

The specification names res_xhigh_po, and the divider is back on it (46 segments of l = 8 um, 1.16 Mohm).
Nodesets did not keep the search off the false solutions; what does is an `.ic` that holds every divider
node, and the model's two body nodes in each segment, at 0 V through the operating point and lets them go
at the transient's first step. The pgood bench prints the tap's voltage before the slow fall: 0.652 V at
tt, and 0.649 to 0.656 V over the 30 mismatch seeds (`signoff sim` of the pgood bench at tt, 2026-12-25),
against 25/46 of 1.2 V = 0.652 V; a false point puts hundreds of volts there. Two limits of the kit's model
in ngspice stay: the body is a behavioural resistor, so it loses its temperature coefficient (the tap is a
ratio, so the trip point does not move with it) and it makes no noise. A .noise run of one segment with
1 uA through it, 1 to 10 kHz at tt (a deck outside CI), gives 0.17 uV at its end against 1.94 uV for
res_high_po and for a linear 25.2 kohm resistor: only the two heads are heard. By hand, the sampled noise at
the comparator's input is the hold capacitor's kT/C, 91 uV rms on 0.5 pF whatever the divider's value,
against the 8 mV of the trip point's spread; the silent model is listed as an open review item.

## Load step from 50 uA collapses VOUT
A step from 50 uA to 5 mA in 1 us (the second review's second case asked for it) pulls VOUT from 1.20 V to
below 0.1 V at every corner. The Cc current that the step demands is several times the buffer's 1 uA
bias, so the buffer cuts off and only the amplifier's 4 uA tail moves the 100 pF output node, at
0.04 V/us. The release from 5 mA overshoots for the same reason: at ff, 125 C VOUT reaches VIN. The
buffer is gone with the re-plan, and the light step is still open; see "Load steps with the re-planned
loop: three attempts".

## CS stage at its floor at ss, -40 C and 5 mA
At ss, -40 C, 1.62 V and 5 mA the pass device needs PG at 0.65 V, and the follower drops 0.56 V there, so
the CS output sits at 0.10 V with the CS device in triode (regulation bench). VOUT still regulates to
1.194 V, but the loop gain at 10 kHz collapses and the supply rejection there is 7.8 dB (psrr bench). The
plan's headroom called for at most 0.5 V in the follower and a CS floor of 0.15 V. A follower of twice the
width (tried with the earlier 2 uA tail) slowed the wake-up at that corner to 24 us (wakeup bench); its
effect on the CS floor was not measured. Open: a wider pass device lifts PG but adds leakage at ff, 125 C and gate capacitance to
the PG pole.

## Pass device leakage in power-down at ff, 125 C
With EN low and PG at VIN, the pass device at L = 0.17 um leaks more at the low VOUT of power-down than
at 1.2 V, because of drain-induced barrier lowering at 1.7 V across it: the powerdown bench's 50 uA sink
held VOUT at 0.30 V, and VIN's current was 50.8 uA (ff_hot, schematic). The stretch row asks for 5 uA.
Open and listed.

## Load-step bench pushed VOUT above VIN
In the load-step bench the load release from 5 mA to 50 uA seemed to lift VOUT to 2.4 V at 1.8 V of VIN,
with the pass device carrying 30 mA backwards into VIN. The bench's load is a B source whose pwl list
ended on the release edge, and ngspice's pwl carries the last segment's slope on past the last point, so
the load became a source growing at 5 mA/us. The list now ends on a flat segment. The light-load figures
of earlier runs (over 1 V of excursion) came from this fault and are void.

## Line-step bench left the supply range at typical
At tt the line-step bench stepped VIN from 1.8 V down to 1.5 V, below the 1.62 V of the specification,
because a step up would have passed 1.98 V; its 82 mV excursion there is void. At tt VIN now starts at
1.65 V and steps up to 1.95 V; at ss it steps up from 1.62 V and at ff down from 1.98 V, as before.

## Measures that could pass unseen
A review of the benches found figures that a missing state could have let through. The load-step bench
took an edge whose settling measure found nothing as settled at once; it now reads the last sample
outside the band directly, prints no settling time for an edge still outside its band at the end of its
window, and prints nothing unless every level it settles to is within 3% of 1.200 V. The regulation bench
now prints VOUT only when it moves less than 24 mV over the last clock period, and the supply-rejection
and stability benches only when their operating point regulates within 3%. The wake-up and modes
benches count settling within 2% of 1.200 V, as the rows state, where they had used 2% of VOUT's final
value. Re-run with `signoff sim` at tt (and psrr at ss_cold), the load-step, regulation, psrr and
stability figures did not change; the wake-up time at tt, 5 mA moved from 15.3 to 16.0 us with the band
now around 1.200 V.

A later reading of the benches found that ngspice's `meas ... avg` over a window past the last point of
the run returns 0 without an error. A transient that the solver gave up on part way would then have
passed: the iq deck at tt, cut to 20 us by hand, prints iq_ua = -0, and the ripple deck cut to 40 us
prints vpp_mv = -9999.47 with a drift of 0, both read as met (decks that `signoff sim` wrote, run by
hand, 2026-12-25). Every transient bench now checks that its run reached its end time (for the
regulation and wake-up benches, the end chosen after the pause) and otherwise prints that it ended
early and no figure, so the rows fail as not measured; the same cut-short decks now print "run ended
... no figures". Re-run of every transient bench at tt and of the SC network's ratio bench: the figures
did not change.

## The loop, re-planned
The first cut's compensation loop (Cc from VOUT through a 1 uA common-gate buffer into the mirror node,
100 pF at the amplifier's output) crossed at f_i = k gm_p / (2 pi C_L) with k = (Cc / C_o) A fixed, and
gm_p / (2 pi C_L) runs from 1.2 MHz at 50 uA to 89 to 149 MHz at 5 mA. No fixed k served both ends, and
the buffer's 56 kohm input put a pole at 1.3 MHz inside that loop. The second plan changes three things
inside the blocks and keeps the block list and the forward path:

- Cc (4 pF) enters the inner node of a split-length mirror device on the diode side. That node sits at
  30 mV with the lower half in triode, about 9 kohm, so the Cc branch pole is near 4 MHz, and no bias
  enters the mirror node through one device and leaves through another (L4).
- The input pair is W/L = 4/8 (32 um2 a half), in strong inversion: its gm is 10 uS at 2 uA a side
  against 43 uS in each mirror half, so the main crossover f_u = beta gm1 / (2 pi Cc) lies below the Cc
  branch and the mirror poles.
- A 1:60 copy of the pass device (200 um) feeds CSO from VIN with its gate on PG. Its gm times the
  follower's gain is a conductance at CSO that grows with the load: above about 0.5 mA it outweighs the
  10 kohm load, and the gain A from the amplifier's output to PG falls from 8.8 at 50 uA to about 1 at
  5 mA (tt). So k falls about nine times while gm_p rises about a hundred times, and at 5 mA the
  compensation loop no longer closes (its peak gain is -6 dB at tt): the main loop is then a dominant
  pole at the amplifier's output with VOUT's pole at 8 MHz.

The amplifier's output capacitor is now 50 pF (60 pF since "Wake-up at ss, -40 C, 5 mA: 27.3 us, then
19.1 us", which also halves the follower's bias; the table is that of the 50 pF circuit). Figures below
are from a closed-loop operating point and the stability bench (schematic, `signoff sim` and the same
cells in a probe deck, 2026-12-25).

| node or branch | R | C | 50 uA, tt | 5 mA, tt | 5 mA, ss_cold | 5 mA, ff_hot |
|---|---|---|---|---|---|---|
| VOUT (pass ro on C_L) | 17.8 kohm at 50 uA, 187 ohm at 5 mA | 107 pF | 83 kHz | 8.0 MHz | 7.6 MHz | 8.4 MHz |
| gm_p / (2 pi C_L) | gm_p 0.80 mS at 50 uA, 60 to 100 mS at 5 mA | 107 pF | 1.2 MHz | 116 MHz | 149 MHz | 89 MHz |
| PG (follower 1/gm) | 1.4 to 1.7 kohm | 7 pF at 50 uA, 10 pF and Miller at 5 mA | 17 MHz | 7 to 11 MHz | 6 to 9 MHz | 9 to 13 MHz |
| CSO | 10 kohm at 50 uA; 0.57 kohm with the copy's feedback at 5 mA | 0.8 pF | 20 MHz | local loop | local loop | local loop |
| Cc branch (split node) | about 9 kohm | 4 pF | 4 MHz | 4 MHz | 4 MHz | 4 MHz |
| mirror node | 1 / 43 uS | 0.6 pF | 11 MHz | 11 MHz | 9 MHz | 13 MHz |
| amplifier output | about 5 Mohm | 50 pF | 0.6 kHz | 0.6 kHz | 0.6 kHz | 0.6 kHz |
| gain A, amplifier output to PG | | | 8.8 | 1.0 | 0.6 (CS in triode) | 1.1 |
| k = (Cc / C_o) A | | | 0.69 | 0.075 | | |

From the stability bench (crossovers of the three breaks): at 50 uA f_u = 286 kHz and the compensation
loop crosses at f_i = 642 kHz (tt), so f_i / f_u = 2.2 against the plan's 3; the worst margin is at the
CS-gate break, 52 degrees. At 5 mA f_u = 126 kHz and the compensation loop stays below 0 dB. So f_u(5 mA)
/ f_u(50 uA) = 0.44, and f_i rises from 0.64 MHz at 50 uA to 1.97 MHz at 1 mA and then no longer closes.
The phase margin over the four loads and five corners is 50.8 to 89 degrees (worst at ff_hot, 50 uA).

Quiescent current at 50 uA, tt, by block: CS resistor 79 uA, follower 40 uA, bias 6 uA, amplifier tail
4 uA, clock generator 3 uA, PGOOD comparator 2 uA, load-tracking copy 1 uA, about 128 uA against the
plan's 120 and the specification's 150.

What this plan gives up, with figures: the main loop's gain at 10 kHz fell from 38 to 22 to 31 dB (the
pair's gm is a third of the first cut's and A falls at heavy load), so the supply rejection at 10 kHz
is below the plan's 40 dB budget at 5 mA; and f_u of 0.13 to 0.3 MHz is too slow for a 1 us load edge
without help. At ss_cold, 5 mA the CS device stays in triode (vds 0.07 V against vdsat 0.25 V), worse
than before, because the copy's 215 uA there flows through it. These stay open; see the results.

## Load steps with the re-planned loop: three attempts
With the loop of the previous note the 0.5 to 5 mA step moves VOUT by 587 mV at tt (load_step bench,
schematic), and a probe of the same loop with each SC resistor as its R_eq (a closed-loop transient
deck outside CI, the same cells) gives dips of 350 to 1095 mV and overshoots of 414 to 723 mV over the
five corners. A 4.5 mA/us ramp on 100 pF takes VOUT down by 0.3 V in 115 ns if the pass current does not
follow, so the path from VOUT to the pass gate must answer within about 0.1 us with a gain near 0.5 V/V.
In the probe, PG needs only 150 mV (tt) to 240 mV (ss_cold) for the whole step, but the amplifier's
output must move 95 mV first and slews on its 4 uA tail into 50 pF. Three boosts were tried in the probe,
each at tt, ss_cold and ff_hot:

| attempt | what | dip, tt | dip, ss_cold | why it fell short |
|---|---|---|---|---|
| 1 | common-gate detectors at CSO, their sources coupled to VOUT by 3.2 pF MIM, 0.25 to 1 uA at rest | 532 to 588 mV | 964 to 988 mV | the copy's local loop holds CSO at 0.57 to 4 kohm, so 40 uA (0.5 mA) to 260 uA (5 mA) are needed to move it |
| 2 | PMOS and NMOS with gates coupled to VOUT (2 pF) adding up to tens of uA to the amplifier's tail | 447 mV | 861 mV | the pair (W/L 0.5, strong inversion) passes little more current for the 0.1 to 0.2 V that VFB moves, so the extra tail does not reach OUT |
| 3 | the same coupled devices as a push-pull straight into OUT, 0.1 to 0.4 uA at rest | 221 to 580 mV | 549 to 865 mV, or no regulation | the two halves' rest currents do not track over corners, so the push-pull shifts OUT's balance and the figures scatter; no size met 300 mV at all three corners |

None of the three is in the design. The load-step rows stay open with the figures of the results table;
a path from VOUT to the pass gate that is fast at 0.1 us and strong at heavy load without undoing the
copy's gain reduction is the next work.

## Load steps, the light step among them: four attempts on the amplifier's slew
On the circuit of "Wake-up at ss, -40 C, 5 mA: 27.3 us, then 19.1 us" the whole sign-off run (CI on
3e98c20) gives, at tt, 651 mV and 4.89 us for the 0.5 to 5 mA step and 1154 mV and 5.61 us for the
50 uA to 5 mA step, against 300 mV and 3 us. At 50 uA the pass device is in weak inversion and the
amplifier's output must move further for the same step, so the light step is the worse of the two. The
four attempts below widen the amplifier's tail (its output slews at I_tail / C_o) and, in one, lower
C_o, to see how much of the dip is slew. Each was run with the load_step bench at tt and the stability
bench at ss_cold and ff_hot, whose worst margins were 49.56 degrees (200 uA) and 56.7 degrees (50 uA)
(`signoff sim`, schematic with the drawn leaves extracted, 2026-12-25, in scratch copies of the project):

| attempt | change | step, mV / us (300 / 3) | light step, mV / us (300 / 3) | margin ss_cold / ff_hot, deg (45) |
|---|---|---|---|---|
| 1 | tail 4 to 8 uA (XMT 16 to 32 um) | 577 / 4.08 | 1068 / 5.22 | 53.3 / 48.3 |
| 2 | tail 4 to 12 uA | 575 / 4.15 | 817 / 5.08 | 53.5 / 43.7, missed |
| 3 | tail 4 to 16 uA, C_o 60 to 40 pF (slew six times) | 495 / 2.37 | 593 / 3.89 | 42.4 / 37.6, both missed |
| 4 | tail 4 to 24 uA | 572 / 4.15 | 662 / 5.78 | 53.6 / 39.2, missed |

Six times the slew takes the light step's dip from 1154 to 593 mV and the 0.5 to 5 mA step's from 651 to
495 mV, while beyond twice the tail alone the 0.5 to 5 mA step hardly moves (577, 575, 572 mV). What is
left is the loop's own speed: with f_u of 0.1 to 0.3 MHz it answers in microseconds, while the 4.5 mA/us
edge on 100 pF takes VOUT down by 0.3 V in about 115 ns if the pass current does not follow (the note
before). The margin at ff_hot, 50 uA falls as the tail widens, to 48.3 degrees already at 8 uA; a wider
tail raises the pair's gm and with it the main loop's crossover (not probed separately). None is kept:
attempt 1, the only one that keeps the margin, leaves the steps at 577 and 1068 mV and takes 8 degrees of
the margin at ff_hot. No sizing of the slew meets these rows; they need the fast path from VOUT to the
pass gate of the note before, a change of topology to be reviewed before it is sized. The four load-step
rows stay open.

## Headroom of the CS device at ss_cold, 5 mA
With the copy, the CS device at ss, -40 C, 1.62 V, 5 mA carries the 150 uA of its resistor and the copy's
215 uA, and sits at vds 0.07 V against vdsat 0.25 V (regulation bench prints both as cs_headroom_mv).
Tried in the stability probe: CS device 20 to 100 um, its switch 10 to 40 um, follower 600 to 1200 um and
pass device 12000 to 16000 um (copy kept at 1:60). The loop gain at 10 kHz at ss_cold, 5 mA rose from 8 to
24 dB, but at ff_hot, 50 uA VOUT went to 1.244 V, outside the 3% band, because the wider pass device and
follower leak more than the load takes, and the margin at ss_cold, 200 uA fell to 29 degrees. Not taken;
the headroom rows stay open.

## Preset switch leaked the amplifier's gain away at ff, 125 C
With the split-length mirror the amplifier's output resistance rose, and the preset switch XM11 (a PMOS at
L = 0.15 um from the preset source to OUT, off in RUN) leaked enough at ff, 125 C to halve the DC gain at
OUT: VOUT sat at 1.227 V at ff_hot, 50 uA (regulation bench), the loop's gain too low to pull the
amplifier's offset and the pass device's leakage back. At L = 0.5 um its off-current falls by more than
ten times and VOUT is 1.2006 V there (same bench and corner).

## Drawing the two leaves: rule and matching failures
The SC network and the error amplifier are drawn by short Magic scripts from the kit's generators
(layout/). Each failure below was found by `signoff run` on the core's configuration (Magic's and
KLayout's rule decks, LVS, the core rows) and fixed in the script:

- met1.2: a via1 landing on a strip narrower than the via's enclosure; the strip is widened under every
  via1.
- capm.11: the MIM array too close to unrelated metal 3 at its edge; the array moved 0.5 um away.
- met3.6: a short met3 stub below the minimum area; padded to it.
- Matching: with the trunks of C1's and C2's bottom plates side by side, their extracted couplings were
  22.0 fF against 19.8 fF; the top plates' trunk now runs between them, so each sees the same neighbour.
- LU.2: the MOS capacitor's rows had no tap within reach; a tap rail runs above them.
- LVS: port labels placed on a layer the extraction did not join to the net; moved onto the vias.

## Crossings of the ranges that the five corners do not visit
The sign-off corners pair ss transistors with high resistors and capacitors at 1.62 V, and ff with low
ones at 1.98 V. Each block's shortest bench was run once at five crossings (schematic with the drawn
leaves extracted, no mismatch, `signoff sim` of a scratch configuration outside the project that adds
these corners to a copy of the locked table, 2026-12-25, on the circuit of commit 3651cab): X1 ss, 1.98 V,
-40 C, res and cap high; X2 ff, 1.62 V, 125 C, low; X3a ff, 1.98 V, 125 C, high; X3b ff, 1.62 V, 125 C,
high; X4 ss, 1.62 V, -40 C, low.

| bench (limit) | X1 | X2 | X3a | X3b | X4 |
|---|---|---|---|---|---|
| VOUT at 50 uA / 5 mA, V (1.164 to 1.236) | 1.198 / 1.195 | 1.202 / 1.192 | 1.204 / 1.194 | 1.202 / 1.191 | 1.197 / 1.137, missed |
| CS / follower headroom at 5 mA, mV (30) | 315 / 967 | 880 / 1016 | 1349 / 1422 | 914 / 1026 | -269, missed / 586 |
| worst phase margin, deg (45) | 40.3 at 200 uA, missed | 50.1 | 59.2 | 58.5 | 52.5; none at 5 mA |
| PSRR at 10 kHz, dB (35) | 25.4, missed | 22.7, missed | 24.3, missed | 20.8, missed | no figure |
| bias start, us (3) | 0.90 | 0.84 | 0.95 | 1.02 | 0.89 |
| wake-up time at 5 mA, us (20) | 17.03 | 17.75 | 17.59 | 19.04 | no figure |
| wake-up peak at 50 uA / 5 mA, V (1.26) | 1.199 / 1.196 | 1.203 / 1.192 | 1.205 / 1.195 | 1.203 / 1.192 | 1.198 / none |
| VOUT at PGOOD, V (1.08) | 1.144 / 1.140 | 1.155 / 1.132 | 1.172 / 1.151 | 1.164 / 1.135 | 1.129 / none |
| PGOOD trip, V / drop, us | 1.102 / 4.49 | 1.102 / 4.49 | 1.102 / 4.49 | 1.104 / 4.49 | 1.102 / 4.49 |
| iq at 50 uA, uA (150, judged at tt) | 156.5 | 80.7 | 51.0 | 59.3 | 213.1 |

Two blocks miss rows only at the crossings, and neither is mended yet; both stand in the open items:

- X4, 5 mA: ldo_buf cannot pull PG low enough. PG sits at its floor of 0.657 V, so the pass device has
  0.963 V of VSG against its 0.987 V threshold there, and VOUT falls to 1.137 V. The CS device is in
  triode (vds 0.053 V against vdsat 0.32 V) carrying 402 uA: about 190 uA from its resistor, whose value
  is low at this corner, and 213 uA from the load-tracking copy, whose VSD of 1.54 V against the pass
  device's 0.46 V gives it 2.6 times its 1:60 share. The locked ss_cold corner sits at the same edge
  (1.186 V at its operating point; the cs_headroom row). Mends to try: a cascode on the copy so that its
  drain follows VOUT, and a wider CS device and switch.
- X1, 200 uA: 40.3 degrees. At 1.98 V the CS output rises from 0.27 to 0.66 V, the CS device's and the
  copy's conductances at that node fall, and the compensation loop's peak gain rises from 14.9 to
  21.2 dB, its crossover from 1.34 to 1.82 MHz. About 6 dB less gain in that loop at high VIN is needed,
  and the 50 uA margin of about 50 degrees at X1 and X2 leaves little room to take it from Cc or C_o.

Re-run at X1 and X4 on the circuit of "Wake-up at ss, -40 C, 5 mA: 27.3 us, then 19.1 us" (follower bias
halved, CS switch 40 um, C_o 60 pF; same scratch configuration, `signoff sim` of the regulation,
stability and wakeup benches, schematic with the drawn leaves extracted, 2026-12-25): at X4 VOUT is
1.1971 / 1.1916 V at 50 uA / 5 mA, now within 1.164 to 1.236, with the CS device still in triode
(cs_headroom -112.7 mV, follower 587 mV); the worst margin is 52.8 degrees and now has a figure at 5 mA;
the wake-up at 5 mA takes 18.86 us. At X1 the margin at 200 uA is 40.45 degrees, still missed.

## Wake-up at ff, 125 C and 50 uA: one dip, not monotonic
Before loop_en the pass device's leakage (51 uA against the 50 uA load) holds VOUT at 0.336 V. During PRE
the SC network ties VFB to VREF, so its divider holds the charge of VOUT = 0.336 V against VFB = 0.6 V;
after release VFB - VOUT / 2 starts at 0.432 V and decays through the SC resistors with a time constant
of about 2.7 us (0.307 V at 8 us, 0.071 V at 12 us). The loop aims at 1.2 V less twice that offset. The
preset amplifier output lets PG fall by 0.12 V within 0.2 us, VOUT overshoots that moving target to
0.998 V at 7.7 us, the amplifier's 4 uA tail slews its output back, and VOUT sags at about 0.04 V/us to
0.898 V at 10.5 us before it rises monotonically by about 2 mV a clock, within 2% from 15.3 us (probe of
the wakeup bench's deck at ff_hot, 50 uA, schematic with the drawn leaves extracted). PGOOD stays low
through the dip, and the rows hold there (wakeup_overshoot, pgood_wakeup, wakeup_time). The same decay
sets the wake-up time at every corner. Not changed: a VFB that starts at VOUT / 2 (the SC clock running
through BIAS and PRE) would remove the dip and shorten the wake-up, but it starts the loop from its whole
error, and the overshoot over mismatch seeds at ff would have to be shown again; it is listed.

Re-run on the circuit of "Wake-up at ss, -40 C, 5 mA: 27.3 us, then 19.1 us" (the wakeup bench's deck at
ff_hot, 50 uA as `signoff sim` wrote it, run by hand with VOUT written out, schematic with the drawn
leaves extracted, 2026-12-25): loop_en at 6.5 us with VOUT at 0.341 V, a first peak of 1.234 V at 7.6 us,
a dip to 1.004 V at 13.0 us, then a monotonic rise, within 2% for good from 17.7 us after EN. The peak is
higher and the dip later than on the circuit above (0.998 V at 7.7 us, 0.898 V at 10.5 us); which of the
three changes moved them was not probed. Still listed.

## Supply rejection at 10 kHz: attempts
The psrr_10k row asks for 35 dB at 10 kHz and 5 mA, and the present loop gives 22.2 to 26.5 dB at four
corners and -9.9 dB at ss_cold (psrr bench, schematic with the drawn leaves extracted). At ss_cold the CS
device is in triode, with cs_headroom at -179 mV (regulation bench, 5 mA), because it carries about 140 uA
from its resistor and 215 uA from the load-tracking copy, which runs at 2.6 times its 1:60 share there.
The loop gain at 10 kHz at that point is 8 dB (stability bench).

Each attempt below was a sizing change within the present blocks, checked with `signoff sim` of the psrr
bench at ss_cold, tt and ff_hot, the stability bench at ss_cold, tt and ff_hot, and the regulation bench
at ss_cold, 5 mA, for the headroom. Attempt 1 ran with the drawn leaves extracted. Attempts 2 to 4 change
the error amplifier, so they ran with every block as schematic (`--schematic`), and their layout was not
redrawn. The psrr figures of attempt 3 come from a probe deck outside CI that holds the psrr bench's
circuit and agrees with the bench within 0.05 dB. The iq bench, ss_hot and ff_cold were not run for any
attempt. Before each attempt the expected figure was worked out by hand, and it is given in the table.
The cells are unchanged.

| attempt | change | expected | figures | why it fell short |
|---|---|---|---|---|
| 0 | CS device 20 to 100 um, its switch 10 to 40 um, follower 600 to 1200 um, pass device 12000 to 16000 um, copy kept at 1:60 (see "Headroom of the CS device at ss_cold, 5 mA") | CS saturated at ss_cold | loop gain at 10 kHz, ss_cold, 5 mA from 8 to 24 dB | VOUT 1.244 V at ff_hot, 50 uA (leakage of the wider pass device and follower), 29 degrees at ss_cold, 200 uA |
| 1 | ldo_buf alone: copy 1:60 to 1:120 (W 200 to 100 um), CS switch 10 to 40 um | copy halves the conductance at CSO at 5 mA (1.75 to 0.93 mS at tt), so A and the loop gain at 10 kHz rise by about 3 dB, psrr about 27 dB at tt. CS current at ss_cold 355 to 250 uA, switch drop 27 to 5 mV, headroom about -30 mV | psrr 29.4 dB at tt, 30.5 at ff_hot, 0.1 at ss_cold. cs_headroom -85.8 mV at ss_cold (extracted) | CSO stays at 0.097 V, set by PG less the follower's VSG, so the lower current alone cannot bring vdsat (0.18 V) under vds. Phase margin 35.7 degrees at ss_cold, 200 uA and 46.4 at tt, 1 mA, because A rises at the middle loads too |
| 2 | attempt 1, plus CS device 20 to 80 um with the preset source in ldo_ota cut from 20 to 5 uA (the preset still leaves 10 uA and 0.1 V on the CS load), follower bias 40 to 20 uA | vdsat about 0.085 V at 250 uA in 80 um, CSO up about 19 mV from the follower, so cs_headroom about +30 mV. gm of the CS device doubles, so A and the 10 kHz gain rise about 6 dB, psrr about 35 dB at tt and 28 at ss_cold | cs_headroom +37.5 mV at ss_cold. psrr 33.7 dB at tt, 32.9 at ff_hot, 26.4 at ss_cold (schematic) | headroom met, psrr not. The compensation loop's gain rises by 10 dB at 200 uA to 1 mA, and its margin falls to 14.7 degrees at ss_cold, 200 uA and 25.1 at tt, 1 mA. ss_cold stays 7 dB below tt, since the copy's extra current there lowers A at 5 mA |
| 3 | attempt 2, plus the amplifier's output capacitor 50 to 100 pF (XCO 300 to 600 um) | k = (Cc / C_o) A halves, so the middle loads get their margin back, and psrr falls about 6 dB, to about 28 dB at tt | psrr 27.3 dB at tt, 26.6 at ff_hot, 18.0 at ss_cold. Phase margin 41.1 degrees at ss_cold, 200 uA (schematic) | psrr lower, as expected, and the margin still short of 45 degrees |
| 4 | attempt 2, plus Cc 4 to 2 pF (MIM 44.7 to 31.6 um) | halving Cc halves k at the middle loads, and the VFB break's gain at 10 kHz, beta gm1 / (w Cc) times T_c / (1 + T_c), rises about 3 dB | loop gain at 10 kHz (VFB break) 27.8 to 30.9 dB at tt, psrr unchanged at 33.7 dB at tt, 32.9 at ff_hot, 26.4 at ss_cold. Margin at 1 mA back to 51.6 (ss_cold) and 60.9 degrees (tt) (schematic) | the light-load crossover doubles (412 kHz at tt, 50 uA), and the margin falls to 34.9 degrees at tt, 50 uA and 40.6 at ss_cold, 200 uA. Cc does not enter the rejection (see below) |

The best figures came from attempts 2 and 4: 33.7 dB at tt, 32.9 dB at ff_hot and 26.4 dB at ss_cold, with
cs_headroom met at +37.5 mV, but neither holds 45 degrees at every load. The best figure that keeps the
other rows is still that of the present cells.

Attempt 4 shows what sets the rejection. The ripple at VOUT is suppressed by the whole loop gain that
VOUT sees, the compensation loop's Cc A G / C_o plus the main loop's beta gm1 A G / (w C_o), where G is
the gain from PG to VOUT. At 10 kHz beta gm1 / w is, by hand, about 80 pF (gm1 near 10 uS) against the
2 to 4 pF of Cc, so the rejection is about beta gm1 A G / (w C_o) at 5 mA, and Cc only moves the gain
that the VFB break reads. 35 dB needs that product 3.5 (tt) to 4.4 (ff_cold) times higher than in the
present cells, and attempt 2 came within 1.3 dB of it at tt. A higher gm1 raises the light-load crossover
beta gm1 / (2 pi Cc), now 0.25 to 0.3 MHz against the compensation loop's 0.6 to 0.8 MHz, by the same
factor. A higher A or a smaller C_o raises k = (Cc / C_o) A at 200 uA to 1 mA by the same factor, and
there the compensation loop already crosses at 1.3 to 2 MHz, close to its 4 MHz Cc-branch pole. So the
loop would need A at 5 mA to stay near its value at 200 uA to 1 mA, while the load-tracking copy makes
A fall about nine times from 50 uA to 5 mA. The headroom and the ss_cold rejection appear to share one
cause, the copy's current at ss, -40 C (2.6 times its share, because its VSD is 1.52 V against the pass
device's 0.43 V). Two changes outside sizing would address this, and each needs a design review first.
One is a cascode on the copy, so that its drain follows VOUT. The other is an amplifier tail that grows
with the load, fed from the sense copy, so that gm1 rises at 5 mA without moving the light-load
crossover. The psrr_10k and cs_headroom rows stay open.

## The copy's current at ss, -40 C: a longer copy or a cascode
The CS device's headroom, the supply rejection and the accuracy at ss_cold, 5 mA share one cause: the
load-tracking copy (L = 0.17 um, like the pass device) feeds CSO with its drain far below the pass
device's, so it carries more than its 1:60 share. Operating points of the stability bench's loop at
5 mA (probe deck outside CI, schematic with the drawn leaves extracted, on the circuit with the W/L 6/12
pair): the copy carries 135 uA at tt (CSO 0.717 V, VSD 1.08 V against the pass device's 0.61 V), 215 uA
at ss_cold (CSO 0.097 V) and 59 uA at ff_hot (CSO 1.494 V), against a share of 83 uA. Two mends were
looked at and neither taken:

- A copy at L = 0.5 um, which would feel its drain less: at 400 to 600 um it carries only 2 to 5 uA at
  ss_cold and 0.3 to 0.5 uA at ff_hot (same probe), because the pass device's current at L = 0.17 um
  rests on the threshold's roll-off at short length. A longer copy does not track the pass device at
  all.
- A cascode between the copy and CSO with its gate on a fixed level (VREF), so that the copy's drain
  sits near VOUT: CSO spans 0.10 V (ss_cold) to 1.49 V (ff_hot) at 5 mA, so a cascode source near
  0.6 V + VSG (about 1.45 V at ss_cold, 1.05 V at ff_hot) would lie below CSO at ff_hot and cut the
  copy off there, where the compensation loop relies on it to stay below 0 dB at 5 mA. A drain that follows
  VOUT needs a level shift or a second loop: a change of the block's topology, to be reviewed first.

The headroom and psrr_10k rows stay open; the wake-up row is met since (next note).

## Wake-up at ss, -40 C, 5 mA: 27.3 us, then 19.1 us
The second plan's review (design review, M7) found the wake-up at ss_cold, 5 mA too slow: VOUT leaves the
2% band for the last time at 28.3 us, 27.3 us after EN (wakeup bench, schematic with the drawn leaves
extracted; VOUT 1.119 V at 20 us, 1.152 V at 23 us, 1.169 V at 26 us). The bench ran to 30 us and
printed no figure; it now runs to 40 us and prints 27.3 us (next note but one). The commit before the
W/L 6/12 pair gives no figure there either (same bench, 30 us). During PRE VFB is held at VREF, and after
RUN the SC divider lets VOUT's error into VFB with a time constant of about 2.7 us (see the note on the
dip at ff, 125 C); at ss_cold, 5 mA the main loop also crosses only near 25 kHz (stability bench), because
the CS device is in triode (the gain from the amplifier's output to PG is 0.6), so VOUT closes on its
final 1.188 V with a time constant of about 6 us. The fix is the headroom's.

Seven attempts followed, each a change to ldo_buf or to the amplifier's output capacitor C_o, judged by
the wakeup bench at ss_cold (5 mA is the worst load) and the stability bench at ss_cold, whose 200 uA
margin is the first to fall when the gain A from the amplifier's output to PG rises (`signoff sim`,
schematic with the drawn leaves extracted unless marked, 2026-12-25, in scratch copies of the project):

| attempt | change | wake-up at ss_cold, 5 mA, us (20) | margin at ss_cold, 200 uA, deg (45) | kept |
|---|---|---|---|---|
| 1 | CS device 20 to 40 um, its switch 10 to 40 um | 17.2 | 38.9 | no: margin |
| 2 | attempt 2 of the supply-rejection note (CS 80 um, preset 5 uA, follower bias halved, copy 1:120, switch 40 um), schematic only | 15.4 | 15.8 | no: margin |
| 3 | follower bias halved (pull-up 40 to 20 units, sink 80 to 40 units) | 20.28 | 46.75 | no: wake-up |
| 4 | attempt 3, switch 10 to 40 um | 18.09 | 43.8 | no: margin |
| 5 | attempt 4, CS device 20 to 28 um | 17.06 | 39.1 | no: margin |
| 6 | attempt 3, switch 10 to 20 um | 18.72 | 44.80 | no: margin |
| 7 | attempt 4, C_o 50 to 60 pF (XCO 300 to 360 um wide) | 19.16 | 50.15 | yes |

Halving the follower's bias lowers its VSG, so CSO sits higher under the same PG: at ss_cold, 5 mA the CS
device's vds rises and it is less deep in triode (cs_headroom -182 to -103 mV in attempt 3), so A and the
main loop's crossover there rise, and VOUT closes on its final value sooner. The wider switch drops 5 mV
instead of 27 mV at ss_cold, 5 mA, and gives the CS device that much more. Each change that raised A at
ss_cold raised it at 200 uA too, where the compensation loop's gain k = (Cc / C_o) A sets the margin;
C_o of 60 pF takes k back by 1.6 dB. Attempt 7 at the other corners: wake-up 16.6 us (tt), 16.4 (ff_hot),
16.6 (ss_hot), 17.0 (ff_cold); worst margin 52.1 (tt), 56.7 (ff_hot), 51.8 (ss_hot), 54.4 (ff_cold). It
costs on a row that stays open: load_step_dv at tt goes from 603 to 658 mV, as the amplifier's output
slews into 60 pF. On others that stay open it gives cs_headroom -74.7 mV (from -182), psrr_10k +0.3 dB at
ss_cold (from -9.9) and 24.0 dB at tt; it also gives VOUT 1.1927 V at ss_cold, 5 mA and iq 107.1 uA at tt
(from 130.4; same runs). In the design the follower's junction areas and the switch's contact resistance
were then brought to their new widths (the probe kept the old ones): wake-up at ss_cold 19.06 us, margin
at ss_cold 49.56 degrees (same benches, 2026-12-25). The highest VOUT at wake-up over the ten mismatch
seeds at ff_hot, 50 uA rose from 1.2254 to 1.2464 V against 1.26 (wakeup bench, ten samples, same day).
The whole sign-off run's figures are in the results table.

## Stability bench read 424 degrees for the copy's loop
The copy's break is high-pass (its phase starts near +90 degrees). At ss_hot, 5 mA its gain peaks at
27 dB near 5.5 MHz, and there its continuous phase rises through +180 degrees, so the bench carried an
extra 360 degrees to the crossover and printed a margin of 424 degrees (design review, M4). A phase
above +180 degrees at a crossover is now read as that angle less 360 degrees; a phase below -180
degrees still reads as a negative margin. Re-run (`signoff sim` of the stability bench at ss_hot,
schematic with the drawn leaves extracted, 2026-12-25): pm_tg_deg 64.3 at 5 mA, where a closed-loop
kick of the review gave 64 degrees; the row's worst at ss_hot, 53.8 degrees at 50 uA, did not move.

## Ripple, regulation and wake-up benches read VOUT before it had settled at ss, -40 C
The whole sign-off run of 2026-12-25 (schematic with the drawn leaves extracted) missed clock_ripple
with 6.64 mV at ss_cold, 5 mA, where the earlier run had 2.4 mV at most. The ripple bench took its
five periods from 30 to 35 us, and at ss_cold, 5 mA VOUT is still rising there: a 60 us probe of the
same deck gives period averages of 1.1667 V at 25 us, 1.1801 V at 30 us, 1.1850 V at 35 us, 1.1875 V at
45 us and 1.1879 V at 55 us, with 1.4 to 1.9 mV peak to peak within a period from 35 us on. The main
loop crosses at about 25 kHz there (stability bench, ss_cold, 5 mA), because the CS device is in triode
(cs_headroom), so the last millivolts take a time constant of about 6 us. The circuit at the commit
before the W/L 6/12 pair gives 7.66 mV on the old bench (ripple bench, ss_cold), so the pair did not
cause it. The ripple bench now runs to 50 us, takes 45 to 50 us, and prints a figure only where the
first and last periods' averages differ by less than 0.5 mV: 1.70 mV at ss_cold, drift 0.24 mV. The
regulation bench read VOUT at 29 to 30 us for the same reason, 1.1784 V at ss_cold, 5 mA. It now pauses
at 30 us and reads VOUT there only if it moved less than 1 mV from its average five periods earlier;
otherwise the run goes on to 50 us and is judged the same way there: 1.1878 V at ss_cold, 5 mA, drift
0.33 mV, so the systematic error there is 12.2 mV, not the 21.6 mV of the second plan's review (M3); at
tt both loads settle by 30 us. The wake-up bench pauses at 30 us too and goes on to 40 us where VOUT is
not yet within 2% for its last 3 clocks, so that a late wake-up is judged: at ss_cold, 5 mA it prints
27.3 us, missed, where it had printed no figure (all `signoff sim` at ss_cold and tt, 2026-12-25). A
whole run with every bench at its longer length took 38.6 min in CI, over its 30 minute budget; the
pause keeps the longer runs to the cases that need them.

## PGOOD above half of VIN on a slow supply ramp

With EN low and VIN ramping from 0, PGOOD stood above half of VIN until VIN reached 0.74 V at ss_cold
and 0.58 V at ff_cold (modes bench, figures ramp_pgood_early = 1 and ramp_pgood_vin, `signoff sim` at
each corner). PGOOD leaves the macro through a kit buffer on VIN. Below about two thresholds of VIN
every device of that buffer is below threshold, and its output rests wherever the leakages balance,
near half of VIN at -40 C. The sequencer's reset cannot help, since it is the buffer itself that does
not yet work. A pull-down of four res_xhigh_po segments (0.35 x 100 um each, about 3 Mohm) on the PGOOD
pin fixes it: ramp_pgood_early = 0 at ss_cold and ff_cold in the same bench. The resistor draws 0.6 uA
while PGOOD is high (iq bench at tt, 107.05 to 107.66 uA) and lowers PGOOD's high level by 1.4 mV. The
row modes_ramp_pgood_low now judges the ramp at every corner.

## Mismatch seeds drew anew after PGOOD's pull-down

The first sign-off run with PGOOD's pull-down moved every mismatch row although the pull-down touches
nothing that they measure: vout_mismatch's worst from 1.1872 to 1.1805 V, wakeup_overshoot_seeds' worst
from 1.2464 to 1.2549 V (ff_hot, 50 uA, sample 10), pgood_threshold_seeds' from 1.0939 to 1.092 V, while
the rows without mismatch held to the last digit. The four new resistors are placed in ldo_logic, which
the decks include ahead of the rest of the macro, and each takes its own mismatch draws, so every later
device of a seed draws other numbers. A scratch copy of the earlier circuit with the same four
resistors left unconnected (wakeup bench, ff_hot, 50 uA, ten seeds) gave the same 1.2549 V at sample 10.
The new draws are as valid as the old, but they leave the overshoot over the ten seeds 5 mV below its
1.26 V limit, where the old ones left 14 mV.

## Sequencer bench's failed check read as no figure

The sequencer's bench around the model first ended with $fatal when a check failed, so that its make
target exited non-zero. In a run with the planted logic fault (PGOOD clearing on the third low
decision) the sign-off then voided the whole run, since the bench printed a FATAL line, and reported
sequencer_bench as not measured rather than missed, which is no catch. Both sequencer benches now end
with their figure and $finish; `make logic` and `make test-seq` fail where the figure is not 0, and the
sign-off's command (`make logic-figures`) fails only where a bench printed no figure, a crash or its
time-out. With the fault the row now reads 5 failures, missed.

## Model's wake-up 17% slow at ss_cold with one staircase ratio

The model's first cut stepped its target with one staircase ratio, measured on the SC network with VFB
held at VREF by a bench amplifier (0.668 at tt), and followed it through a first-order loop at the 5 mA
crossover. It woke in 22.37 us against the transistors' 19.06 us at ss_cold (17.4%, against the 15% of
the model_wakeup row) and was 8% slow at tt (model bench, `signoff sim` at each corner). The
transistors' target converged at about 0.60 a clock. VFB also carries the error amplifier's input
device, so with VOUT held still VFB decays at 0.736 a clock: a VOUT that lags its set point leaves VFB
lower, and each transfer moves the target further. The model now takes both ratios from the SC
network's block simulation and steps its target by both (model/README.md, "Equations"). Its errors are
0.28 to 3.74% over the five corners in the same runs.

## Model's VOUT against load bulged between the measured loads

The first record of VOUT against load through the model (`make model-records`, tt parameters) was not
monotonic: 1.1989 V at 50 uA, 1.1951 V at 250 uA, 1.1981 V at 0.5 mA, 1.1929 V at 3 mA and 1.1953 V at
5 mA. The model interpolated its loop's output resistance in ln(I) between the three measured loads and
multiplied it by the load, but that resistance falls about as 1/I, so the product bulged by up to 3.3 mV
between the points. The model now interpolates the DC drop itself, which the measured points give as
ROUT x I, and the record falls smoothly from 1.1989 to 1.1953 V (doc/vout_load.png). A unit test holds a
drop that is equal at the three loads to the same drop between them.

## Overload: the loop winds up and VOUT rises to VIN

A probe of the model's wake-up deck at tt (schematic with the drawn leaves extracted, outside CI) drew
200 mA from 40 to 60 us, 40 times the largest load of the specification. VOUT collapsed and PGOOD fell
after four low decisions, as it must. When the overload ended, VOUT rose to VIN (1.79 V) and stayed
above 1.26 V until 73.7 us, and PGOOD rose again at 61.5 us with VOUT at 1.79 V. While VOUT is held down,
each transfer of the SC divider pulls VFB toward half of the collapsed VOUT, and the amplifier drives
the pass gate to its floor; once the load lets go, VOUT charges the 100 pF at the pass device's full
current, and the divider needs about ten clocks to carry VFB back, as in a wake-up. The real-number
model misses this (it peaks at 1.274 V after the same overload), since it holds no state for the
amplifier's wind-up. Not mended: the load lies outside the specification's range. A restart through
PRE (VFB tied to VREF, the loop off) on PGOOD's fall would start the staircase again from the
collapsed VOUT, but it would also act on today's load steps, which take VOUT below the trip point for
several clocks (load_step_dv is still open); a clamp on VFB's excursion is the other way. Either
changes the sequence or the loop, so it is to be reviewed before it is built. The item is listed
(review:overload_recovery).

## Flow: clock nets left without parasitics

The clock tree's buffers and nets took their names from the clock port in[0]. The flow's final
parasitics file escaped the brackets and its own reader then missed those names (warnings STA-1648 and
STA-1650), so the clock nets were timed without wire loads. A hook after clock-tree synthesis
(flow/cts_names.tcl) renames them; the warnings are gone and the clock nets are annotated.

## Flow: a delay buffer on every port

Left to itself, the flow buffered every port with the delay cell clkdlybuf4s15_1. On EN's reset tree
that cost 0.8 ns and a 0.66 ns edge at the slow corner. The ports now get buf_2
(BUFFER_PORTS_ARGS in flow/config.mk).

## Gate-level wake-up: the tie cell has no model

The routed sequencer holds one conb_1 tie cell, whose kit netlist uses a res_generic_po resistor that the
kit's ngspice models lack. The converter (flow/gate_logic.py) writes its two resistors as plain
4.69 ohm resistors (50 ohm a square, 45/480 of a square). The wake-up with the routed cells on
transistors at tt (`make gate-wakeup`, drawn leaves extracted) gave t_settle_us 16.538 at 5 mA and
15.428 at 50 uA, VOUT peaks 1.1952 and 1.1991 V and VOUT at PGOOD 1.1445 and 1.1481 V, against 16.537,
15.428, 1.1952, 1.1991, 1.1445 and 1.1481 for the d_cosim sequencer in the same target. The same gate
deck at ss_cold, 5 mA gave 19.06 us. The gate version draws a larger current at clock edges
(ivin_edge_ma 1.15 against 0.525 mA) and 0.23 uA in reset at tt against 0.013 uA. These runs were made
before PGOOD got its pull-down; with the gate netlist and no pull-down, PGOOD stood above half of VIN on
the slow ramp with EN low up to 0.824 V at ss_cold and 0.657 V at ff_cold, higher than with d_cosim
(0.738 and 0.577 V), since the buffers that the flow adds at EN and PGOOD stop restoring levels below
about 0.8 V. The gate-level wake-up has not been rerun with the pull-down.


## CI time: over 30 minutes with the long benches' windows

CI took 24 to 35.6 minutes on an idle machine, against the 30 minutes that it aims at, and more benches
are coming. Each bench was timed once alone (`signoff sim` with one job, on a machine shared with other
jobs, schematic with the drawn leaves extracted, no mismatch) at its slowest corner, and at tt and at the
corners of its mismatch rows where those differ. Multiplied by the runs that a whole sign-off makes, the
work came to about 243 CPU minutes, 30 minutes on 8 cores, as CI measured. The regulation bench's 60
mismatch runs were 93 of those minutes: at ss_cold, 5 mA its nominal run and every seed went on to 50 us.

ngspice spends its time at the clock edges: at ss_cold, 5 mA the regulation deck takes about 300 steps
a microsecond with 27% of them rejected, and a step limit above 50 ns saves nothing more (69 s for 30 us
at the default 5 ns, 57 s at 50 ns, 60 s at 100 ns, with VOUT within 0.01 mV). So the cuts are in the
windows, and in the step limit where it moves no figure:

- Regulation: the run pauses at 30 us and every 5 us after, and VOUT is judged at the first pause where
  it has settled by the bench's unchanged test; steps of 50 ns at most. At ss_cold, 5 mA VOUT has
  settled to within 0.12 mV of its final value at 35 us (a probe of the deck's period averages to
  60 us), so the run ends there: VOUT 1.19295 V at 50 us before, 1.1931 V at 35 us now, cs_headroom
  -69.531 to -69.555 mV, follower_headroom 590.84 to 590.83 mV, 124 to 75 s. At tt VOUT is 1.1947 V
  (5 mA) and 1.1984 V (50 uA) before and after, 76 to 60 s and 68 to 58 s. At ff_hot, 50 uA, the other
  run that went on to 50 us, 1.2055 V both, 120 to 67 s. Three seeds at ss_cold, 5 mA give 1.18466,
  1.19023 and 1.18972 V before and 1.18480, 1.19022 and 1.18991 V now (the second settled by 30 us
  in both), four runs on two cores in 248 s before and 144 s now.
- Wake-up: the run pauses at 25 us instead of 30 and goes on to 40 us as before where VOUT is not yet
  within 2% for 3 clocks; steps of 20 ns at most. At ss_cold, 5 mA t_settle_us 19.058 to 19.056, VOUT
  at PGOOD 1.1379 to 1.1380 V, 76 to 56 s; at tt, 5 mA 16.538 us both, 69 to 50 s; at ff_hot, 50 uA
  (the overshoot's worst) peak 1.2340 to 1.2341 V, t_settle_us 17.734 to 17.722, VOUT before loop_en
  0.34093 V both, 67 to 45 s. The ten seeds at ff_hot, 50 uA give 1.2147 to 1.2551 V (sample 10), where
  the last sign-off run gave 1.2549 V at sample 10. At 5 mA the highest VOUT is the settled level, which
  still creeps up after 25 us: 1.1937 to 1.1928 V at ss_cold and 1.1952 to 1.1947 V at tt, far from the
  overshoot's worst. With 50 ns steps the peak at ff_hot, 50 uA read 1.2346 V, so the wake-up keeps 20 ns.
  The model bench runs this deck at 5 mA: at ss_cold wakeup_error_pct 1.0877 to 1.0989, 87 to 63 s.
- Ripple: the five periods are taken from 35 to 40 us instead of 45 to 50, with the same drift test,
  and steps of 20 ns at most: ss_cold 1.4349 to 1.5334 mV (VOUT's last 0.09 mV of settling falls in the
  window), ss_hot, the worst, 2.0428 to 2.0505 mV, tt 1.7359 to 1.7568 mV; 124 to 87 s and 117 to 74 s.
- Line step, steps of 50 ns at most: ss_cold 420.57 to 420.64 mV, tt 186.85 to 186.86 mV; 104 to 87 s
  and 103 to 83 s.
- Load step, steps of 20 ns at most: ss_cold 947.91 to 948.06 mV (light step 1155.1 mV both), tt 650.81
  to 651.44 mV and 4.891 to 4.873 us, light step 1154.4 to 1154.5 mV and 5.610 to 5.593 us; 168 to 153 s
  and 158 to 140 s.
- PGOOD: the two fast drops come first and the slow fall last, the fall runs at 10 mV/us outside the
  row's band (1.15 to 1.13 V and 1.076 to 1.06 V) and at 2 mV/us through it, so that every decision in
  the band sees the same VOUT as before, and the run stops 0.2 us after the comparator's first low
  decision on the fall; steps of 50 ns at most. The trip point and the drop time are unchanged at all
  five corners (1.1019, 1.102, 1.1019, 1.102 and 1.104 V; 4.4904 to 4.4907 us), and four seeds at tt
  give the same values (1.098 to 1.110 V, sigma 5.886 mV); 54 to 29 s.

The planted faults are still caught, on the same rows: the PGOOD tap slip reads 1.1398 V at tt and
1.1396 V at ss_cold against at most 1.128 (pgood bench on a patched copy), and the Ctop unit slip 20.11 us
at tt and 23.14 us at ss_cold against at most 20 (wake-up bench on a patched copy with its layout
redrawn; the ss_cold run goes on to 40 us).

| bench | runs | s a run, before | CPU min, before | s a run, after | CPU min, after |
|---|---|---|---|---|---|
| regulation | 70 | 93 | 108.4 | 65 | 75.8 |
| wakeup | 30 | 72 | 36.2 | 50 | 25.2 |
| pgood | 35 | 54 | 31.5 | 30 | 17.3 |
| load_step | 5 | 163 | 13.6 | 147 | 12.2 |
| modes | 5 | 136 | 11.3 | 136 | 11.3 |
| ripple | 5 | 118 | 9.8 | 79 | 6.6 |
| line_step | 5 | 103 | 8.6 | 85 | 7.1 |
| model | 5 | 87 | 7.2 | 63 | 5.2 |
| stability, psrr, bias_start | 30 | 5 | 2.6 | 5 | 2.6 |
| iq, powerdown, logic, flow | 4 | 40 | 2.7 | 40 | 2.7 |
| faults (pgood, wake-up, logic) | 12 | 54 | 10.7 | 32 | 6.4 |
| all | 206 | | 243 | | 172 |

Runs of the whole sign-off of the macro's configuration (mismatch seeds and the faults' reruns
included); seconds from the single runs named above, the corners not timed taken at the ratio of the
timed ones. On 8 cores that is about 30 minutes before and 22 minutes after, plus a minute for the build,
the drawn core's configuration (25 s on one core) and the unit tests. The first whole sign-off run on these changes (CI on a fresh
clone at f44f810, 2026-12-26, with the wake-up bench at two more loads for the new rows) took 24 min 15 s.
Its figures agree with the single runs above, but for the 30 PGOOD seeds at tt: the new fall moves some
seeds' trip by a decision, so the spread is 5.706 mV against 5.566 mV before and the worst, 1.092 V, falls
on sample 9 instead of 24 (rows pgood_threshold_seeds and pgood_threshold_sigma, met).

## The loop's third plan: a first integrated cut, not in the design
The third plan (spike detectors on PG with a hand-over into the amplifier's output, the copy at the pass
device's VSD, the headroom at ss_cold, the compensation moved with them) was built in two halves and put
together once, outside the project's main line. Neither half is in the design: together they broke rows
that the present cells meet, and what is left to mend is a change of the loop's entry at wake-up and of
the detectors' lead, each to be reviewed before it is sized. The cells are unchanged. All figures below
are from `signoff sim` of the project's benches on scratch copies (2026-12-26); "schematic" means every
block as schematic, "extracted" the two drawn leaves from their extraction.

The circuits, in short:
- ldo_spike, a new block. Each detector (dip on a PMOS, rise on an NMOS) couples VOUT through 3 pF of MIM
  into a wide sensor in weak inversion, biased through 6 Mohm of res_xhigh_po from a replica at a
  sixteenth of a bias unit, so that it rests at 0.5 to 1 uA. A threshold of 1.25 bias units makes a dead
  zone in current (25 to 40 mV of dip, 35 to 55 mV of rise), and a 1:10 mirror puts the excess onto PG.
  A share of it (6:10 and 10:10, limited to 12 bias units) goes into the amplifier's output as the
  hand-over. While DET_TIE is high each coupling node is held by a follower of its replica, stiff both
  ways. The detector loop's lead is 5 pF from VOUT switched onto PG by an lvt transmission gate while a
  detector passes about 5 uA, with a minimum on-time of about 1 us. The sequencer gave two more outputs:
  DET_EN on the edge that first sets PGOOD, DET_TIE low one clock later.
- The copy (200 um, gate on PG) with its drain on a common-gate lvt PMOS whose gate is a replica level of
  VOUT less a VSG, filtered by 0.5 Mohm and 10 pF, so that its VSD matches the pass device's; its current
  folded by an NMOS and a PMOS mirror (gain 0.75) to source into CSO. CS device 80 um with 20 kohm. Pair
  W/L 24/12, tail 3 uA, Cc 6 pF, and 130 pF at the amplifier's output (120 pF behind 0.54 kohm, a lead
  near 2.5 MHz, and 10 pF direct). ldo_ota was redrawn for it and its core sign-off passed.

What each half gave:

| figure (row) | cells in the design (last CI) | the copy and compensation, extracted | with the detectors too |
|---|---|---|---|
| psrr_10k at 5 mA, dB (35) | 1.0 ss_cold, 21.8 to 26.8 elsewhere | 26.8 ss_cold, 44.7 to 62.1 elsewhere | not run |
| cs_headroom at ss_cold, mV (30) | -69.5 | +59.2 | not run |
| tail's headroom at ss_cold, mV (30) | in triode | +129 | not run |
| worst phase margin, deg (45) | 49.56 | 47.0 (ss_cold, 200 uA) | detector loop at its working point 0.3 to 34 from 50 uA to 1 mA (schematic) |
| iq at tt, uA (150) | 107.7 | 75.1 | 75.1 |
| load step 0.5 to 5 mA, mV / us (300 / 3) | 651 / 4.89 tt, up to 1108 at ss_hot | not run | 159 / 2.06 tt, 176 / 2.30 ss_hot, 147 / 2.03 ff_hot, no figure at ss_cold (schematic; ss_hot and ff_hot on earlier versions of the detector cell) |
| load step 50 uA to 5 mA, mV / us (300 / 3) | 1154 / 5.61 tt | not run | 180 / 3.02 tt, 201 / 4.11 ss_hot, 177 / 6.08 ff_hot (as above) |
| wake-up peak at ss_cold, 50 uA, V (1.26) | 1.199 | 1.521 | 1.568 (extracted) |
| wake-up at ss_cold, 0.5 mA | peak 1.330 V | peak 1.595 V, PGOOD at 0.184 V | VOUT at 0.80 V at 40 us, no regulation (extracted) |
| wake-up at ff_hot, 50 uA | peak 1.234 V, 17.7 us | VOUT 1.316 V at 40 us, no figure (schematic) | VOUT 1.338 V at 40 us, no figure (extracted) |

The load steps show what the plan promised: the dip falls from 651 to 159 mV at tt, within the 240 mV
budget at the three corners run, and the main step settles within 3 us there. The supply rejection rises
to 45 to 62 dB at four corners, and the headroom rows are met. Three faults stop it:

- The wake-up. The loop comes in with the CS stage's output slewing from VIN while the amplifier's
  output, now 130 pF on a 3 uA tail (23 mV/us against 67 mV/us before), hardly moves; the pass device
  then switches on late and hard, and VOUT rings at about 2 MHz (design review, C1). No fixed size of the
  preset served: a preset diode a quarter of the CS device's width woke every load at ss_cold and
  ff_cold within 1.2012 to 1.2030 V but overshot to 1.617 V at ss_hot, 50 uA and 1.923 V at ff_hot,
  2 mA; at 40 and 80 um it overshot at ss_cold, 0.5 mA (1.588 and 1.597 V). The current that the preset
  must set rises at cold while the bias unit falls, so the preset must track the pass device's
  threshold (a replica VSG across a resistor matched to the CS load, for example). Not built.
- With the detectors, a wake-up that rings frees the detectors during a swing, and at ss_cold, 0.5 mA
  their hand-over, stronger than the 3 uA tail, then holds VOUT near 0.1 to 0.8 V: a second stable state.
  The detectors must be freed only once PGOOD has stayed high for some clocks (six in a probe with
  changed RTL outside the project), and their hand-over must not outweigh the amplifier.
- The detector loop at its working point (about 20 uA onto PG, the follower off) keeps 0.3 to 34
  degrees from 50 uA to 1 mA at every corner but ff_hot, 50 uA (52 to 73 degrees at 5 mA; a probe of
  the stability bench's two working-point breaks, schematic): the 5 pF lead's zero
  lies above that loop's crossover, and about 40 pF would be needed by hand (20 pF made it worse). The
  plan's lead into the mirror's input has the wrong sign with one mirror, and with a second mirror it is
  worth only about 20 degrees.

Also found on the way: at ss_cold, 0.5 mA the cells in the design overshoot at wake-up to 1.333 V (wakeup
bench, extracted), so the project now has rows for the wake-up at 0.5 and 2 mA (wakeup_overshoot_midload,
pgood_wakeup_midload) beside the locked 50 uA and 5 mA, and a row for the amplifier's tail (tail_headroom,
the second plan's review M1). The kit's model check rejects ldo_bias's XM1 (nfet, W = 6 um, 3 fingers,
L = 2) at tt, ss and ff in a bare ngspice run ("Pclm not positive"); the sign-off runs with that check
off, so the device simulates in an unphysical bin. It is listed.

These are the third plan's first recorded attempt at the load-step, supply-rejection and headroom rows;
the attempts of the earlier plans are in the notes above. The next step is a reviewed change of the
loop's entry (a tracking preset of CSO or PG), a later release of the detectors with a hand-over bounded
by the amplifier's own current, and a detector lead that holds 45 degrees at light load.

## Wake-up ringing beyond 0.5 mA at ss, -40 C
The open item for the wake-up at middle loads said "1.196 to 1.201 V at every other corner and load",
but the wakeup bench runs 50 uA, 0.5, 2 and 5 mA only, so that claim covered loads that no run had
visited. Runs reported with this fault, and not repeated here, visited them: the whole macro on
transistors with the sequencer in d_cosim, ldo_ota and ldo_scnet extracted, VREF 0.6 V through 10 kohm,
CLK 1 MHz, 100 pF and a current-sink load, outside the project's benches:

- In the wakeup bench's own conditions at ss_cold, 0.28 mA: peak 1.455 V. VOUT rings between about 0 and
  1.42 V from 10.5 to 12.5 us, PGOOD rises at 12.5 us with VOUT at 0.75 V, and VOUT settles to 1.197 V.
- With EN 20 ns after a rising CLK edge at ss_cold: 1.362 V at 0.15 mA, 1.445 V at 0.2, 1.468 V at 0.28,
  1.441 V at 0.35, 1.401 V at 0.42, 1.345 V at 0.5 (the wakeup bench gives 1.330 V), 1.234 V at 0.7,
  1.198 V at 0.1 and at 1 mA.
- At VIN 1.98 V, -40 C, ss with res and cap high: above 1.26 V at every load from 0.1 to 1 mA, 1.666 V at
  0.28 mA. At 0.5 mA (1.569 V) VOUT swings between 0.02 and 1.54 V for three clock periods, and the
  compensation node inside ldo_ota goes about 0.79 V below VSS.
- At ss_cold with 0.15 to 0.35 mA PGOOD rises on a peak of the ringing with VOUT at 0.67 to 0.86 V, and
  stays high through the rest of it, since four low decisions in a row never come. The 92% trip and the
  drop within 5 us still hold there.
- At ss, 1.98 V, -40 C, res and cap high the phase margin is 40.5 degrees at 0.2 mA and 42.9 degrees at
  0.5 mA (.ac with each SC resistor as its R_eq, drawn leaves extracted, the least over breaks at the
  amplifier's input, the pass gate and the pass device's drain).

Cause: the one of the design review's C1. The loop comes in with the CS stage's output slewing from VIN
and the pass device switching on late and hard, so VOUT rings for a few clock periods as the loop closes.
Why the ringing is worst at middle loads, and not at 50 uA or 1 mA, was not analysed here. Fix: none
built; a preset that tracks the pass device's threshold stands as the step to be reviewed (the third plan's
first cut, above). The documents now say so: the open item wakeup_overshoot_midload keeps its own figure
(1.330 V, wakeup bench) and names the loads and crossing above in words; the pin tables say that PGOOD can
rise during the open ringing at ss_cold; and the phase_margin row's status says met at the five sign-off
corners and missed at ss, 1.98 V, -40 C, whose open item now names 0.5 mA beside 200 uA. No cell or bench
changed.
