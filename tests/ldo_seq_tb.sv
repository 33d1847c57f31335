// Self-checking bench of ldo_seq: step timing in clocks, PGOOD set and clear, EN as asynchronous reset.
`timescale 1ns / 1ps
module ldo_seq_tb;
    // out = {bias_en, pre_n, loop_en, sc_run, cmp_en, pgood}
    localparam logic [5:0] OFF  = 6'b000000;
    localparam logic [5:0] BIAS = 6'b100000;
    localparam logic [5:0] PRE  = 6'b100010;
    localparam logic [5:0] RUN  = 6'b111110;
    localparam logic [5:0] GOOD = 6'b111111;

    logic       clk = 1'b0;
    logic       en  = 1'bx;
    logic       cmp = 1'bx;
    logic [5:0] out;
    logic [5:0] unknown_bits = '0;
    logic       checking = 1'b0;
    int         failures = 0;

    ldo_seq dut (.in({cmp, en, clk}), .out(out));

    always #500 clk = ~clk;

    function automatic logic [5:0] unknown(input logic [5:0] value);
        for (int i = 0; i < 6; i++) unknown[i] = value[i] !== 1'b0 && value[i] !== 1'b1;
    endfunction

    always @(out, clk) if (checking) unknown_bits = unknown_bits | unknown(out);

    task automatic expect_out(input string what, input logic [5:0] expected);
        if (out !== expected) begin
            failures++;
            $display("FAIL at %t: %s: out = %b, expected %b", $time, what, out, expected);
        end
    endtask

    // one rising edge, checked 1 ns after it
    task automatic edge_expect(input string what, input logic [5:0] expected);
        @(posedge clk) #1 expect_out(what, expected);
    endtask

    // a decision on the falling edge, sampled by the next rising edge, checked after it
    task automatic decide(input logic decision, input string what, input logic [5:0] expected);
        @(negedge clk) cmp = decision;
        edge_expect(what, expected);
    endtask

    // EN high at an offset after a falling edge, then the step table to RUN; cmp held at level
    task automatic wake(input int offset, input logic level);
        @(negedge clk) cmp = level;
        #(offset) en = 1'b1;
        #1 expect_out("EN high: still OFF before an edge", OFF);
        edge_expect("edge 1: first synchroniser flop only", OFF);
        edge_expect("edge 2: BIAS", BIAS);
        edge_expect("edge 3: BIAS, second clock", BIAS);
        edge_expect("edge 4: PRE", PRE);
        edge_expect("edge 5: PRE, second clock", PRE);
        edge_expect("edge 6: RUN, a high decision is not yet sampled", RUN);
    endtask

    task automatic reset_now(input string what);
        @(posedge clk) #300 en = 1'b0;
        #1 expect_out(what, OFF);
        @(negedge clk) #1 expect_out({what, ", held"}, OFF);
    endtask

    initial #1_000_000 $fatal(1, "time-out");

    initial begin
        $timeformat(-6, 3, " us", 0);
        #1 en = 1'b0;
        #1 checking = 1'b1;
        unknown_bits = unknown_bits | unknown(out);
        expect_out("EN low with no clock edge", OFF);
        repeat (3) edge_expect("EN low, clock running", OFF);

        // wake-up with low decisions; PGOOD on the first high one
        wake(200, 1'b0);
        repeat (5) decide(1'b0, "RUN, low decisions", RUN);
        decide(1'b1, "first high decision sets PGOOD", GOOD);

        // clear on exactly the fourth consecutive low
        decide(1'b0, "low 1", GOOD);
        decide(1'b0, "low 2", GOOD);
        decide(1'b0, "low 3 must not clear", GOOD);
        decide(1'b0, "low 4 clears PGOOD", RUN);
        repeat (3) decide(1'b0, "further lows keep PGOOD low", RUN);
        decide(1'b1, "a later high sets PGOOD again", GOOD);

        // low-low-low-high never clears, twice over
        repeat (2) begin
            decide(1'b0, "L-L-L-H: low 1", GOOD);
            decide(1'b0, "L-L-L-H: low 2", GOOD);
            decide(1'b0, "L-L-L-H: low 3", GOOD);
            decide(1'b1, "L-L-L-H: high", GOOD);
        end
        decide(1'b0, "after L-L-L-H: low 1", GOOD);
        decide(1'b0, "after L-L-L-H: low 2", GOOD);
        decide(1'b0, "after L-L-L-H: low 3", GOOD);
        decide(1'b0, "after L-L-L-H: low 4 clears", RUN);

        // EN low mid-run resets at once, with PGOOD high
        decide(1'b1, "high before the reset", GOOD);
        reset_now("EN low mid-run, between edges");
        repeat (2) edge_expect("EN low, clock running", OFF);

        // a high decision from PRE on: PGOOD waits for the first edge in RUN; EN 2 ns before an edge
        wake(498, 1'b1);
        edge_expect("edge 7: first sample in RUN sets PGOOD", GOOD);

        // a short EN low pulse restarts the whole sequence
        @(negedge clk) #100 en = 1'b0;
        #1 expect_out("EN pulse low", OFF);
        #50 en = 1'b1;
        cmp = 1'b0;
        edge_expect("after pulse, edge 1", OFF);
        edge_expect("after pulse, edge 2: BIAS", BIAS);
        edge_expect("after pulse, edge 3", BIAS);
        edge_expect("after pulse, edge 4: PRE", PRE);
        edge_expect("after pulse, edge 5", PRE);
        edge_expect("after pulse, edge 6: RUN", RUN);

        // EN low during BIAS and PRE
        reset_now("EN low in RUN before PGOOD");
        wake(10, 1'b0);
        reset_now("EN low right after RUN starts");
        @(negedge clk) #10 en = 1'b1;
        repeat (2) @(posedge clk);
        #300 en = 1'b0;
        #1 expect_out("EN low in BIAS", OFF);
        @(negedge clk) #10 en = 1'b1;
        repeat (4) @(posedge clk);
        #300 en = 1'b0;
        #1 expect_out("EN low in PRE", OFF);
        repeat (2) edge_expect("EN low, clock running", OFF);

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", $countones(unknown_bits));
        $finish(0);
    end
endmodule
