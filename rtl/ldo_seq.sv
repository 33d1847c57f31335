// Wake-up sequencer of the nowell-rail LDO.
// EN low resets every register at once (OFF). After EN passes a two-flop synchroniser on rising CLK, the
// sequencer starts the bias for two clocks (BIAS), lets the OTA settle with VFB still tied to VREF for two
// more (PRE), and then closes the loop and runs the SC divider (RUN). In RUN, PGOOD sets on the first
// rising edge that samples a high comparator decision and clears on the edge that samples the fourth low
// one in a row; the decision is held from the falling edge, so it needs no synchroniser.
//
// One input and one output vector, as d_cosim maps XSPICE ports onto them msb first:
//   in  = {cmp, en, clk}
//   out = {bias_en, pre_n, loop_en, sc_run, cmp_en, pgood}
// PRE leaves inverted so that every output is 0 in reset: d_cosim holds its outputs at 0 until its
// first evaluation, so the operating point then sees OFF; ldo_logic inverts pre_n at its port.
module ldo_seq (
    input  logic [2:0] in,
    output logic [5:0] out
);
    logic clk, en, cmp;
    assign {cmp, en, clk} = in;

    logic       en_meta;      // synchroniser, first flop
    logic       en_sync;      // synchroniser, second flop: BIAS starts
    logic [1:0] clocks;       // clocks since BIAS, holds at 3
    logic       run;          // RUN step
    logic [1:0] lows;         // consecutive low decisions, holds at 3
    logic       pgood;

    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
            clocks  <= 2'd0;
            run     <= 1'b0;
            lows    <= 2'd0;
            pgood   <= 1'b0;
        end else begin
            en_meta <= 1'b1;
            en_sync <= en_meta;
            if (en_sync && clocks != 2'd3) clocks <= clocks + 2'd1;
            if (en_sync && clocks == 2'd3) run <= 1'b1;
            if (run) begin
                if (cmp) begin
                    lows  <= 2'd0;
                    pgood <= 1'b1;
                end else if (lows == 2'd3) begin
                    pgood <= 1'b0;  // fourth low in a row
                end else begin
                    lows <= lows + 2'd1;
                end
            end
        end
    end

    // The comparator starts with PRE (clocks[1]) so that it has settled 2.5 clocks before RUN's first
    // decision; one that still settled at that decision could set PGOOD falsely for four clocks.
    assign out = {en_sync, run, run, run, clocks[1], pgood};
endmodule
