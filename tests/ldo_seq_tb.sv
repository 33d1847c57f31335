// Self-checking bench of the sequencer around the real-number model: the comparator decides on the
// model's VOUT. A reference of the four-decision filter runs beside it, and monitors hold the PGOOD
// limits throughout; the stimulus walks the wake-up, overloads, a supply dip, EN low at every step and
// EN pulses shorter than a clock.
`timescale 1ns / 1ps
module ldo_seq_tb;
    // steps = {bias_en, pre_n, loop_en, sc_run, cmp_en, pgood}
    localparam logic [5:0] OFF  = 6'b000000;
    localparam logic [5:0] BIAS = 6'b100000;
    localparam logic [5:0] PRE  = 6'b100010;
    localparam logic [5:0] RUN  = 6'b111110;
    localparam logic [5:0] GOOD = 6'b111111;

    // PGOOD limits: trip window, the level it must never stay high below, and for how long
    localparam real TRIP_LOW   = 1.080;
    localparam real TRIP_HIGH  = 1.128;
    localparam real VOUT_FAULT = 1.060;
    localparam real T_DROP     = 5000.0;
    localparam real VOUT_PEAK  = 1.26;

    localparam real I_LOAD     = 5e-3;
    localparam real I_OVERLOAD = 0.2;

    logic       clk = 1'b0;
    logic       en  = 1'bx;
    real        vin = 1.8;
    real        iload = I_LOAD;
    real        vout;
    logic       pgood;
    logic       cmp;
    logic [5:0] steps;
    int         failures = 0;

    ldo_model dut (.en(en), .clk(clk), .vin(vin), .iload(iload), .vout(vout), .pgood(pgood), .cmp(cmp),
                   .steps(steps));

    always #500 clk = ~clk;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %t: %s (steps %b, VOUT %.4f V)", $realtime, what, steps, vout);
    endtask

    task automatic expect_steps(input string what, input logic [5:0] expected);
        if (steps !== expected) fail($sformatf("%s: steps = %b, expected %b", what, steps, expected));
    endtask

    // one rising edge, checked 1 ns after it
    task automatic edge_expect(input string what, input logic [5:0] expected);
        @(posedge clk) #1 expect_steps(what, expected);
    endtask

    // reference of the decision filter
    int   lows = 0;
    logic pgood_ref = 1'b0;
    int   decisions = 0;
    int   low_decisions = 0;

    // each decision against VOUT at the falling edge; outside the trip window it is known
    always @(negedge clk) begin
        real v;
        v = vout;
        #1;
        if (en && steps[1]) begin
            decisions++;
            if (!cmp) low_decisions++;
            if (v > TRIP_HIGH && cmp !== 1'b1) fail($sformatf("decision low at VOUT %.4f V", v));
            if (v < TRIP_LOW && cmp !== 1'b0) fail($sformatf("decision high at VOUT %.4f V", v));
        end
    end

    // the next rising edge samples the decision: set on a high one, clear on the fourth low in a row
    always @(posedge clk or negedge en) begin
        if (!en) begin
            lows = 0;
            pgood_ref = 1'b0;
        end else if (steps[3]) begin
            if (cmp) begin
                lows = 0;
                pgood_ref = 1'b1;
            end else begin
                lows++;
                if (lows >= 4) pgood_ref = 1'b0;
            end
        end
    end

    always @(posedge clk) #1
        if (en && pgood !== pgood_ref)
            fail($sformatf("PGOOD %b after %0d low decisions in a row, expected %b", pgood, lows, pgood_ref));

    // PGOOD never high once VOUT has been below 1.06 V for 5 us; VOUT never above 1.26 V
    realtime t_below = -1.0;
    realtime t_peak = 0.0;
    real     v_peak = 0.0;
    always @(vout) begin
        if (vout < VOUT_FAULT && t_below < 0) t_below = $realtime;
        if (vout >= VOUT_FAULT) t_below = -1.0;
        if (vout > v_peak) begin
            v_peak = vout;
            t_peak = $realtime;
        end
    end
    always #100
        if (pgood === 1'b1 && t_below >= 0 && $realtime - t_below > T_DROP)
            fail($sformatf("PGOOD high %.0f ns after VOUT fell below 1.06 V", $realtime - t_below));

    // EN low resets at once, and the pass device stops sourcing
    task automatic en_low_now(input string what);
        real v;
        v = vout;
        en = 1'b0;
        #1 expect_steps({what, ": EN low"}, OFF);
        if (pgood !== 1'b0) fail({what, ": PGOOD not low at once"});
        #1999;
        if (iload > 0 && v > 0.2 && vout > v - 0.05)
            fail($sformatf("%s: VOUT %.4f V 2 us after EN fell from %.4f V", what, vout, v));
    endtask

    // wake-up from OFF: EN high at an offset after a falling edge, the steps counted in clocks
    realtime t_en = 0.0;
    task automatic wake(input int offset);
        @(negedge clk) #(offset) en = 1'b1;
        t_en = $realtime;
        #1 expect_steps("EN high: OFF before an edge", OFF);
        edge_expect("edge 1: first synchroniser flop only", OFF);
        edge_expect("edge 2: BIAS", BIAS);
        edge_expect("edge 3: BIAS, second clock", BIAS);
        edge_expect("edge 4: PRE", PRE);
        edge_expect("edge 5: PRE, second clock", PRE);
        edge_expect("edge 6: RUN", RUN);
    endtask

    // after wake(): PGOOD within the wake-up budget and only with VOUT in regulation
    task automatic expect_good(input string what);
        while (pgood !== 1'b1 && $realtime - t_en < 20_000) @(posedge clk) #1;
        if (pgood !== 1'b1) fail({what, ": no PGOOD 20 us after EN"});
        else if (vout < TRIP_LOW) fail($sformatf("%s: PGOOD at VOUT %.4f V", what, vout));
        while ($realtime - t_en < 20_000) @(posedge clk) #1;
        if (vout < 1.176 || vout > 1.224) fail($sformatf("%s: VOUT %.4f V 20 us after EN", what, vout));
    endtask

    // overload: VOUT falls below 1.06 V; PGOOD high after three low decisions, low after the fourth
    task automatic overload(input string what);
        int lows_at_start;
        real load;
        load = iload;
        @(posedge clk) #100 iload = I_OVERLOAD;
        lows_at_start = low_decisions;
        #2000;
        if (vout >= VOUT_FAULT) fail($sformatf("%s: VOUT %.4f V 2 us into the overload", what, vout));
        while (low_decisions - lows_at_start < 3) @(posedge clk) #2;
        if (pgood !== 1'b1) fail({what, ": PGOOD low after three low decisions"});
        while (low_decisions - lows_at_start < 4) @(posedge clk) #2;
        if (pgood !== 1'b0) fail({what, ": PGOOD high after the fourth low decision"});
        iload = load;
    endtask

    initial #1_000_000 $fatal(1, "time-out");

    initial begin
        $timeformat(-6, 3, " us", 0);

        // EN low, clock running
        #1 en = 1'b0;
        #1 expect_steps("EN low", OFF);
        repeat (3) edge_expect("EN low, clock running", OFF);
        if (vout > 0.05) fail("VOUT above 0 with EN low");

        // wake-up at 5 mA
        wake(200);
        expect_good("wake-up at 5 mA");
        repeat (5) edge_expect("in regulation", GOOD);

        // overload, then recovery with PGOOD again
        overload("overload at 1.8 V");
        t_en = $realtime;
        while (pgood !== 1'b1 && $realtime - t_en < 20_000) @(posedge clk) #1;
        if (pgood !== 1'b1) fail("no PGOOD 20 us after the overload ended");

        // a supply dip into dropout, VOUT just below the trip window for exactly three decisions:
        // PGOOD must hold
        @(posedge clk) #100;
        begin
            int lows_at_start;
            lows_at_start = low_decisions;
            while (vout > TRIP_LOW - 0.01 && vin > 0.9) begin
                vin = vin - 0.005;
                #20;
            end
            while (low_decisions - lows_at_start < 3) @(negedge clk) #2;
            vin = 1.8;
            @(negedge clk) #2;
            if (!cmp) fail("supply dip: VOUT not back above the trip one clock after VIN");
            @(posedge clk) #2;
            if (pgood !== 1'b1) fail("supply dip: PGOOD low after three low decisions and a high one");
        end

        // EN low at every step, each followed by a full wake-up
        en_low_now("in regulation");
        wake(10);
        en_low_now("right after RUN starts");
        @(negedge clk) #10 en = 1'b1;
        @(posedge clk) #300 en_low_now("in synchronisation");
        @(negedge clk) #10 en = 1'b1;
        repeat (2) @(posedge clk);
        #300 en_low_now("in BIAS");
        @(negedge clk) #10 en = 1'b1;
        repeat (4) @(posedge clk);
        #300 en_low_now("in PRE");
        wake(10);
        expect_good("wake-up after the resets");

        // EN pulses shorter than a clock: the whole sequence again, PGOOD low at once
        @(negedge clk) #100 en = 1'b0;
        #1 expect_steps("EN pulse low", OFF);
        if (pgood !== 1'b0) fail("EN pulse: PGOOD not low at once");
        #50 en = 1'b1;
        t_en = $realtime;
        edge_expect("after pulse, edge 1", OFF);
        edge_expect("after pulse, edge 2: BIAS", BIAS);
        edge_expect("after pulse, edge 3", BIAS);
        edge_expect("after pulse, edge 4: PRE", PRE);
        edge_expect("after pulse, edge 5", PRE);
        edge_expect("after pulse, edge 6: RUN", RUN);
        expect_good("wake-up after the pulse");
        @(posedge clk) #700 en = 1'b0;
        #20 en = 1'b1;
        #1 expect_steps("20 ns pulse, after it", OFF);
        t_en = $realtime;
        expect_good("wake-up after the 20 ns pulse");

        // a wake-up at 50 uA and the lowest supply, then an overload there
        en_low_now("before the light-load wake-up");
        iload = 50e-6;
        vin = 1.62;
        repeat (20) @(posedge clk);
        wake(10);
        expect_good("wake-up at 50 uA, 1.62 V");
        overload("overload at 1.62 V");

        if (v_peak > VOUT_PEAK) fail($sformatf("VOUT peaked at %.4f V at %t", v_peak, t_peak));
        if (decisions < 40 || low_decisions < 10)
            fail($sformatf("only %0d decisions, %0d low: the bench did not exercise the filter", decisions, low_decisions));
        $display("decisions = %0d, low = %0d, VOUT peak %.4f V", decisions, low_decisions, v_peak);
        $display("failures = %0d", failures);
        $finish(0);
    end
endmodule
