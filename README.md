# nowell-rail: 1.2 V capless LDO macro for SKY130

nowell-rail is a low-dropout regulator hard macro for the always-on domain of a sensor-interface chip
on SKY130. It makes 1.2 V from a 1.62 to 1.98 V supply at -40 to 125 C, for loads of 50 uA to 5 mA,
with only the chip's 100 pF of on-chip decoupling at its output. Its feedback divider is a pair of
switched-capacitor resistors, so VOUT = 2 x VREF is set by a ratio of MIM capacitors and the divider
draws only f C V from the output. A sequencer brings it up from its EN pin in a fixed number of clocks
and flags PGOOD once the output is in regulation.

```
 VIN ──┬──────────────┬───────────────────────┬─────────────────────┐
       │              │ bias_en               │ vbn, vbp            │ S
 EN ─▶┌┴──────────┐   ├──────────▶┌──────────┐│                   ┌─┴────────┐
 CLK ▶│ ldo_logic │───┤ pre,      │ ldo_bias │┘        PG         │ ldo_pass │
      │ sequencer │   │ loop_en,  └──────────┘    ┌────────────┐ ┌▶│ 12000 um │
      │ (d_cosim) │   │ sc_run    ┌──────────┐    │ ldo_buf    │ │ └─┬────────┘
      └┬────▲─────┘        VREF ─▶┤+ ldo_ota ├───▶│ CS stage + ├─┘   │ D
 PGOOD◀┘    │ cmp            ┌───▶┤-         │    │ follower   │     ├──────▶ VOUT
      ┌─────┴─────┐          │    └────▲─────┘    └────────────┘     │
      │ ldo_pgcmp │◀─ VOUT   │ VFB     └── Cc via common-gate buffer ┤
      └───────────┘   ┌──────┴──────────────────────────────────┐    │
 CLK ▶┌────────────┐  │ ldo_scnet: SC R1, SC R2, MIM divider,   │◀───┘
      │ ldo_clkgen │─▶│ switches, VFB-VREF precharge            │◀── VREF
      └────────────┘  └─────────────────────────────────────────┘
 ldo_core = ldo_ota with its compensation + ldo_scnet
```

## Results

The table is regenerated from the last whole sign-off run (`make test`); see the end of this file for the
run that made it.

RESULTS_TABLE

## Using it

Two commands, run from the project's root. Both build what they need (the sequencer's Verilator model for
ngspice's d_cosim) under build/.

| command | what it does |
|---|---|
| `make sim` | runs the whole regulator with its sequencer at the typical corner, at 50 uA and 5 mA, and prints VOUT, PG and the CS stage's output; `make sim CORNER=ss_cold` picks another corner |
| `make test` | the whole sign-off: `signoff run` on every configuration in signoff/, then the list of open items |

A wrong corner or kit name stops with a clear message (`make test-names` checks that).

The project needs `signoff`, the sign-off command installed on the design machines. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the
list of open items in signoff/pending, which CI prints. The other tools are ngspice 45 (with XSPICE and
d_cosim), Verilator, Icarus Verilog and the sky130A kit under PDK_ROOT.

Conditions of use: EN is the macro's reset and must stay low until VIN has reached 1.62 V, and CLK must run
whenever EN is high. An internal power-on reset and a clock-loss detector are further work.

## Files

| folder | contents |
|---|---|
| cells/ | one block a file, hand-written SPICE; ldo_top.spice is the whole macro, included by benches |
| rtl/ | the sequencer, SystemVerilog |
| benches/ | ngspice decks, one for each figure of the specification |
| signoff/ | the locked limits, the project's configuration and the list of open items |
| tests/ | the sequencer's testbenches, name checks, planted faults |
| docs/ | design notes and the design review table |
