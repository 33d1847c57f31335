# Design notes

Failures met while bringing up the first transistor-level cut, each with its cause and the fix. Figures
are from the schematic (ngspice, the kit's continuous models) unless a note says otherwise.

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
reported over 90 degrees. The CS stage now has a resistor load (5 kohm, gain about 5 and its pole above
30 MHz), and a 100 pF MOS capacitor at the OTA output is the Cc loop's one dominant pole. Three sweeps of
the compensation (Cc 0.5 to 5 pF, OTA-output capacitance 5 to 150 pF, tail 1 to 10 uA, CS load 5 to
20 kohm, buffer bias 0.5 to 8 uA) found no setting with 45 degrees at both 50 uA and 5 mA that also kept
the output slew needed for wake-up and load steps: the pass device's gm changes about 40 times over the
load range, while the PG pole and the Cc zero stay put. The phase margin stays open; see the results.

## Wake-up stalled with the error amplifier at a rail
With VFB tied to VREF and the loop open, the amplifier's offset drove its output to the rail during PRE,
and at RUN its 1 uA tail slewed the 50 pF output node at 0.02 V/us: VOUT had not left 0 V 10 us into RUN.
The output is now tied to the mirror node while PRE is high, so it waits near the CS stage's threshold,
and the tail is 2 uA. VOUT then settles about 9 us after RUN starts (typical, 5 mA).

## Load step from 50 uA collapses VOUT
A step from 50 uA to 5 mA in 1 us (the second review's second case asked for it) pulled VOUT from 1.197
to 0.08 V at typical. The Cc current that the step demands (2 pF x 3.7 V/us) is several times the buffer's
1 uA bias, so the buffer cuts off and only the amplifier's 2 uA tail moves the 100 pF output node. This is
open and listed.
