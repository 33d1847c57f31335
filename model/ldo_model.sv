// Real-number model of the nowell-rail LDO macro, with the real sequencer (ldo_seq) inside.
// One fixed-step process carries VOUT on the output capacitance. In RUN, with the bias up, the pass device
// gives the load current plus the charge that moves VOUT toward its set point at the main loop's crossover
// rate, within its current limit and below VIN less its on-resistance drop. The set point is the SC
// divider's staircase target, stepped on each falling CLK edge, less the loop's DC drop at the load.
module ldo_model #(
    // Defaults are the design's values and hand estimates; the parameter run passes the values measured
    // at a corner.
    parameter real STEP = 10.0e-9,              // integration step, s
    parameter real VREF = 0.6,                  // chip reference, V
    parameter real COUT = 100.0e-12,            // output decoupling, F (specification)
    parameter real BIAS_START = 3.0e-6,         // bias_startup row's bound, 3 us from bias_en
    parameter real STAIR_RATIO = 2.0 / 3.0,     // design value: Ctop / (Ctop + C1), 4 / 6 MIM units
    parameter real STAIR_RATIO_VOUT_HELD = 2.0 / 3.0,  // design value: (Ctop + Cbot) / (Ctop + Cbot + C1 + C2), 8 / 12 units
    parameter real GAIN_ERROR = 1.0,            // design value: C1 = C2, so the end point is 2 x VREF

    // main loop at three loads, interpolated in ln(load)
    parameter real LOAD_LIGHT = 50.0e-6,        // A
    parameter real LOAD_MID = 0.5e-3,
    parameter real LOAD_HEAVY = 5.0e-3,
    parameter real CROSSOVER_LIGHT = 200.0e3,   // hand estimate: f_u = beta gm1 / (2 pi Cc), 0.5 x 10 uS / (2 pi 4 pF)
    parameter real CROSSOVER_MID = 200.0e3,     // Hz
    parameter real CROSSOVER_HEAVY = 200.0e3,
    parameter real ROUT_LIGHT = 0.4,            // error budget: 2 mV of finite-gain error at 5 mA
    parameter real ROUT_MID = 0.4,              // ohm
    parameter real ROUT_HEAVY = 0.4,
    parameter real LINE_SLOPE = 0.01,           // rejection budget: 40 dB at DC, V/V
    parameter real VIN_MEASURED = 1.8,          // VIN at which ROUT was taken, V

    // pass device with its gate at the buffer's floor, at VIN = 1.62, 1.80 and 1.98 V
    parameter real PASS_LIMIT_LOW = 16.8e-3,    // hand estimate: 1.4 uA/um at |VGS| 1.0 V, |VDS| 0.4 V, times 12000 um, A
    parameter real PASS_LIMIT_MID = 16.8e-3,
    parameter real PASS_LIMIT_HIGH = 16.8e-3,
    parameter real PASS_ON_LOW = 24.0,          // hand estimate: the same point, 0.4 V / 16.8 mA, ohm
    parameter real PASS_ON_MID = 24.0,
    parameter real PASS_ON_HIGH = 24.0,

    parameter real TAP_RATIO = 0.6 / 1.104      // design value: tap at 25 of 46 segments, trip at 92% of 1.200 V
) (
    input  logic       en,      // macro EN (asynchronous reset of the sequencer)
    input  logic       clk,     // 1 MHz CLK
    input  real        vin,     // supply, V
    input  real        iload,   // load current, A (may be far above 5 mA: overload)
    output real        vout,    // V
    output logic       pgood,
    output logic       cmp,     // the PGOOD comparator's held decision, high = VOUT above the trip
    output logic [5:0] steps    // the sequencer's out vector {bias_en, pre_n, loop_en, sc_run, cmp_en, pgood}
);
    timeunit 1ns;
    timeprecision 1ps;

    localparam real PI = 3.14159265358979;
    localparam real STEP_NS = STEP * 1.0e9;
    localparam real VIN_LOW = 1.62;
    localparam real VIN_MID = 1.80;
    localparam real VIN_HIGH = 1.98;

    ldo_seq seq (.in({cmp, en, clk}), .out(steps));

    logic bias_en, loop_en, sc_run, cmp_en;
    assign {bias_en, loop_en, sc_run, cmp_en} = {steps[5], steps[3], steps[2], steps[1]};
    assign pgood = steps[0];

    // value at load, linear in ln(load) between the measured loads and held beyond them
    function automatic real at_load(input real load, input real light, input real mid, input real heavy);
        real position;
        if (load <= LOAD_LIGHT) return light;
        if (load >= LOAD_HEAVY) return heavy;
        if (load <= LOAD_MID) begin
            position = $ln(load / LOAD_LIGHT) / $ln(LOAD_MID / LOAD_LIGHT);
            return light + position * (mid - light);
        end
        position = $ln(load / LOAD_MID) / $ln(LOAD_HEAVY / LOAD_MID);
        return mid + position * (heavy - mid);
    endfunction

    // value at VIN, linear between the measured supplies and extended beyond them
    function automatic real at_vin(input real supply, input real low, input real mid, input real high);
        if (supply <= VIN_MID) return low + (supply - VIN_LOW) / (VIN_MID - VIN_LOW) * (mid - low);
        return mid + (supply - VIN_MID) / (VIN_HIGH - VIN_MID) * (high - mid);
    endfunction

    real bias_time;            // time since bias_en rose
    real target;               // VOUT at which VFB sits at VREF
    real end_point;            // the staircase's end: 2 x VREF x gain error
    real load;                 // load current, never negative
    real crossover, drop, set_point, limit, ceiling, i_pass;
    logic bias_up, loop_on;
    logic clk_before;
    logic clock_fell;

    initial begin
        vout = 0.0;
        cmp = 1'b0;
        bias_time = 0.0;
        target = 0.0;
        clk_before = 1'b0;
    end

    // Clock edges are seen at the first step after them, at most STEP late.
    always #(STEP_NS) begin : integrate
        clock_fell = clk_before && !clk;
        clk_before = clk;
        load = (iload > 0.0) ? iload : 0.0;

        // bias
        bias_time = (bias_en === 1'b1) ? bias_time + STEP : 0.0;
        bias_up = bias_time >= BIAS_START;

        // main loop: first order at the crossover, DC drop rout x load, VIN through the line slope. The
        // drop is interpolated, not rout: rout falls about as 1 / load, and its interpolation times the
        // load bulged between the measured loads
        crossover = $exp(at_load(load, $ln(CROSSOVER_LIGHT), $ln(CROSSOVER_MID), $ln(CROSSOVER_HEAVY)));
        drop = at_load(load, ROUT_LIGHT * LOAD_LIGHT, ROUT_MID * LOAD_MID, ROUT_HEAVY * LOAD_HEAVY)
               - LINE_SLOPE * (vin - VIN_MEASURED);

        // SC divider: VFB is held at VREF until RUN, so the target follows VOUT. Each phase 2 in RUN (the
        // falling CLK edge) leaves STAIR_RATIO of the target's error. VFB also carries the amplifier's
        // input device, so while VOUT lags its set point a transfer moves the target on by a further
        // STAIR_RATIO_VOUT_HELD - STAIR_RATIO of that lag (the two ratios are equal without it).
        end_point = 2.0 * VREF * GAIN_ERROR;
        if (loop_en !== 1'b1) target = vout;
        else if (clock_fell && sc_run === 1'b1)
            target = end_point + STAIR_RATIO * (target - end_point)
                     + (STAIR_RATIO_VOUT_HELD - STAIR_RATIO) * (target - drop - vout);
        set_point = target - drop;

        // PGOOD comparator: decides on the falling CLK edge while enabled, holds, clears when disabled
        if (cmp_en !== 1'b1) cmp = 1'b0;
        else if (clock_fell) cmp = vout * TAP_RATIO > VREF;

        // pass device: off unless the loop runs; current limit at this VIN
        loop_on = en === 1'b1 && loop_en === 1'b1 && bias_up;
        limit = at_vin(vin, PASS_LIMIT_LOW, PASS_LIMIT_MID, PASS_LIMIT_HIGH);
        if (limit < 0.0) limit = 0.0;
        i_pass = 0.0;
        if (loop_on) i_pass = load + COUT * 2.0 * PI * crossover * (set_point - vout);
        if (i_pass < 0.0) i_pass = 0.0;
        if (i_pass > limit) i_pass = limit;

        // output capacitance: C dV/dt = i_pass - load
        vout = vout + STEP * (i_pass - load) / COUT;
        if (vout < 0.0) vout = 0.0;

        // dropout: the pass device needs its on-resistance drop at this load
        ceiling = vin - at_vin(vin, PASS_ON_LOW, PASS_ON_MID, PASS_ON_HIGH) * load;
        if (loop_on && vout > ceiling) vout = (ceiling > 0.0) ? ceiling : 0.0;
    end
endmodule
