# Real-number model of the macro

`ldo_model.sv` is a real-number SystemVerilog model of the whole macro for chip-level simulation. It
instantiates the sequencer's RTL (`rtl/ldo_seq.sv`) unchanged, so the wake-up steps, the EN reset and the
PGOOD filter are the real logic; the analog part is a handful of equations evaluated in one process with a
fixed 10 ns step. It runs in Icarus Verilog (`iverilog -g2012`) and is lint clean in Verilator
(`make model-lint`; `--timescale 1ns/1ps` stands in for the RTL's missing timescale).

| port | direction | type | function |
|---|---|---|---|
| en | input | logic | macro EN, the sequencer's asynchronous reset |
| clk | input | logic | 1 MHz CLK |
| vin | input | real | supply, V |
| iload | input | real | load current, A; overload above the pass device's limit is allowed |
| vout | output | real | V |
| pgood | output | logic | PGOOD |
| cmp | output | logic | the PGOOD comparator's held decision, high while VOUT is above the trip point |
| steps | output | logic [5:0] | the sequencer's outputs {bias_en, pre_n, loop_en, sc_run, cmp_en, pgood} |

## Equations

Each step the model works through the following, in this order.

1. The bias is up once bias_en has been high for BIAS_START. Nothing of the loop works before that.
2. The target T is the VOUT at which VFB would sit at VREF. Before RUN the precharge holds VFB at VREF,
   so T follows VOUT and RUN starts from wherever VOUT stands. On each falling CLK edge with sc_run high
   (phase 2), with the end point E = 2 VREF GAIN_ERROR,
   T' = E + STAIR_RATIO (T - E) + (STAIR_RATIO_VOUT_HELD - STAIR_RATIO) (VSET - VOUT).
3. The set point is VSET = T - V_DROP(I) + LINE_SLOPE (VIN - VIN_MEASURED), where V_DROP is ROUT I at
   each measured load.
4. With EN, loop_en and the bias up, the pass device gives
   I_pass = I + COUT 2 pi f_c(I) (VSET - VOUT), clamped to 0 and to PASS_LIMIT(VIN). Otherwise it is off.
5. COUT dVOUT/dt = I_pass - I, and VOUT never goes below 0 V.
6. While the loop runs, VOUT stays below VIN - PASS_ON(VIN) I (dropout).
7. On each falling CLK edge with cmp_en high, cmp = VOUT TAP_RATIO > VREF; cmp_en low clears it.

Unclamped, steps 4 and 5 make VOUT follow VSET as a first-order lag at the loop's crossover f_c.
f_c (as its logarithm) and V_DROP are interpolated in ln(I) between the three measured loads (50 uA,
0.5 mA, 5 mA) and held beyond them. V_DROP is interpolated rather than ROUT: ROUT falls about as 1 / I,
and ROUT interpolated, times I, bulged between the measured loads (by up to 3.3 mV in the first record of VOUT
against load). PASS_LIMIT and PASS_ON are interpolated linearly in VIN between 1.62, 1.80 and 1.98 V.

The second staircase ratio needs a word. For an ideal divider with Ctop = Cbot and C1 = C2 the update of T
does not depend on VOUT, and T' = E + r (T - E) with r = Ctop / (Ctop + C1). VFB also carries the error
amplifier's input device, though. Measured with VFB held at VREF (VOUT following T), the ratio is 0.668 at
tt, and with VOUT held still it is 0.736, so a VOUT that lags its set point leaves VFB lower and each
transfer moves T further. A first cut of the model had STAIR_RATIO alone and gave a wake-up 17.4% slower
than the transistors at ss_cold (22.37 against 19.06 us); with both ratios it is within 1.1% there.

## Parameters

Defaults are the design's values (the capacitor ratios, the PGOOD tap), the bias start-up row's bound,
hand estimates (the crossover, the pass device's limit and on-resistance) and budgets (the loop's DC
error, the line rejection), so that the model can be used before any simulation. The parameter run
passes the values it measures at a corner. The tt column is from
`signoff sim signoff/ldo.toml model --corner tt` (schematic, with ldo_ota and ldo_scnet extracted).

| parameter | meaning | default | tt |
|---|---|---|---|
| BIAS_START | bias_en to both bias currents within 10% | 3 us | 0.89 us |
| STAIR_RATIO | staircase ratio with VFB held at VREF | 2/3 | 0.668 |
| STAIR_RATIO_VOUT_HELD | ratio of VFB's decay with VOUT held | 2/3 | 0.736 |
| GAIN_ERROR | end point over 2 VREF | 1 | 1.0026 |
| CROSSOVER_LIGHT, _MID, _HEAVY | main loop crossover at 50 uA, 0.5 mA, 5 mA | 200 kHz | 248, 232, 113 kHz |
| ROUT_LIGHT, _MID, _HEAVY | loop's DC error at that load, over the load | 0.4 ohm | 83.8, 9.94, 1.57 ohm |
| LINE_SLOPE | DC change of VOUT with VIN at 5 mA | 0.01 | 0.0037 |
| PASS_LIMIT_LOW, _MID, _HIGH | pass current, gate at the buffer's floor, VOUT 1.2 V | 16.8 mA | 68, 120, 181 mA |
| PASS_ON_LOW, _MID, _HIGH | the same, 50 mV across the pass device | 24 ohm | 2.08, 1.49, 1.18 ohm |
| TAP_RATIO | PGOOD divider's tap over VOUT | 0.6 / 1.104 | 0.5436 |
| VREF, COUT, STEP | reference, output capacitance, time step | 0.6 V, 100 pF, 10 ns | |

ROUT holds the amplifier's systematic offset too: it is the difference between 2 VREF and the loop's
operating point, divided by the load. At light load it is large and, at ff_hot, negative (VOUT sits 2 mV
above 1.2 V at 50 uA there).

## Parameter run

The bench `model` in `signoff/ldo.toml` runs `model/param_run.py` at each corner. It simulates the blocks
with the corner's models and netlist (the drawn leaves extracted), one ngspice run each:

| deck (model/decks) | blocks | figures |
|---|---|---|
| bias.sp | ldo_bias, BIAS_EN through a kit inverter | BIAS_START |
| scnet.sp | ldo_scnet with ldo_clkgen, twice: VFB held by a bench amplifier, and VOUT held | STAIR_RATIO, GAIN_ERROR, STAIR_RATIO_VOUT_HELD |
| loop.sp | the loop of the stability bench, broken at VFB, .op and .ac at three loads and two VINs | CROSSOVER, ROUT, LINE_SLOPE |
| pass.sp | ldo_bias, ldo_buf and ldo_pass with the CS gate at VIN, .op at three VINs | PASS_LIMIT, PASS_ON |
| pgdiv.sp | ldo_pgcmp with the comparator off, VOUT at 1.2 V, 4 us | TAP_RATIO |
| benches/wakeup.sp | the wake-up bench itself, at 5 mA: the whole macro with its sequencer in d_cosim | the transistors' wake-up time, as the bench prints it |

It then runs the model in Icarus with those parameters (EN at 1 us, 5 mA, VIN at the corner's supply),
measures its wake-up time as the wake-up bench defines it (EN rising to VOUT within 2% of 1.200 V for
good, PGOOD high at the end), takes the transistors' from the wake-up bench's own figure, and prints
`wakeup_error_pct`. Any failed run, missing file or figure stops
it with an error and no figure.

| corner | model, us | transistors, us | error, % | run time, s |
|---|---|---|---|---|
| tt | 16.38 | 16.54 | 0.98 | 51 |
| ss_cold | 19.27 | 19.06 | 1.09 | 57 |
| ss_hot | 16.59 | 16.54 | 0.28 | 55 |
| ff_cold | 16.39 | 17.02 | 3.74 | 59 |
| ff_hot | 16.11 | 16.42 | 1.94 | 52 |

Figures from `signoff sim signoff/ldo.toml model --corner C --samples 0 -j 1`, one corner at a time, each
alone on the machine; beside the other runs of a whole sign-off each run took 88 to 120 s in the first
two sign-off runs with the model. The sign-off run named in the top-level README printed the same times
and errors at every corner (transistors: the schematic with ldo_ota and ldo_scnet extracted; model: the
parameters of that same run), and its wake-up bench the same transistor times.

## Records

`make model-records` repeats the parameter run at tt and runs three records through the model, each
printing a one-line summary: VOUT against load from 50 uA to 5 mA (`build/model/vout_load.csv`), VOUT
against VIN from 1.62 to 1.98 V at 5 mA (`build/model/vout_vin.csv`), and 1 ms with EN pulses of 20, 3 and
0.3 us, the clock stopped low and high for 50 us each, a 20 us overload of 200 mA and EN falling while the
clock is stopped (`build/model/pulses.csv`, every 0.1 us; not committed). `MODEL_RECORDS=load` runs one.
A failed run prints an error and exits non-zero. The summaries of `make model-records` on the commit that
added the model (model, with the parameters of the tt run in the table above):

```
model record, VOUT against load (parameters from the parameter run at tt, VIN 1.8 V): 1.1989 V at 50 uA to 1.1953 V at 5.0 mA, 3.7 mV of load regulation
model record, VOUT against VIN (parameters from the parameter run at tt, 5 mA): 1.1946 V at 1.62 V to 1.1959 V at 1.98 V, 1.3 mV of spread
model record, 1 ms with EN pulses and clock stops (parameters from the parameter run at tt, 5 mA, overload 200 mA): EN rose 5 times, PGOOD rose 6 times, 3 clock stops, EN to PGOOD 14.2 to 14.5 us, VOUT 0.0000 to 1.2743 V while PGOOD was high, 0 samples with PGOOD high 5 us after VOUT fell below 1.06 V
```

PGOOD stays high for up to 4.5 us after VOUT collapses under the overload (the four-decision filter),
hence the 0 V while PGOOD was high.

## Limits

- The load current feeds straight through to the pass device, so a load step moves VOUT only where it
  exceeds the current limit. The load and line steps of the specification are not modelled.
- The amplifier's state is not modelled, so neither is its wind-up, and after an overload the model
  understates the overshoot by far. In a probe of the wake-up deck at tt (schematic with the drawn leaves
  extracted, outside CI) with 200 mA from 40 to 60 us, VOUT rose to 1.790 V (VIN) as the overload ended
  and stayed above 1.26 V until 73.7 us, and PGOOD rose again at 61.5 us with VOUT at 1.79 V. The model's
  1 ms record at tt peaks at 1.274 V after an overload of the same size.
- The pass device never conducts backwards and leaks nothing in power-down.
- Clock edges are seen at the first step after them, at most 10 ns late.
