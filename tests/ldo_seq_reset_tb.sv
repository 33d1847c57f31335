// Reset test of ldo_seq: every output known from EN low on, through random wake-ups and resets.
`timescale 1ns / 1ps
module ldo_seq_reset_tb;
    logic       clk = 1'b0;
    logic       en  = 1'bx;
    logic       cmp = 1'bx;
    logic [5:0] out;
    logic [5:0] unknown_bits = '0;
    logic       checking = 1'b0;
    integer     seed = 1207;
    realtime    en_rise = 0;

    ldo_seq dut (.in({cmp, en, clk}), .out(out));

    always #500 clk = ~clk;

    // decisions on the falling edge; unknown until the sequencer can have reached RUN
    always @(negedge clk)
        cmp <= (!en || $realtime - en_rise < 7000) ? 1'bx : $random(seed);

    function automatic logic [5:0] unknown(input logic [5:0] value);
        for (int i = 0; i < 6; i++) unknown[i] = value[i] !== 1'b0 && value[i] !== 1'b1;
    endfunction

    always @(out, clk) if (checking) unknown_bits = unknown_bits | unknown(out);

    initial begin
        #1 en = 1'b0;
        #1 checking = 1'b1;
        unknown_bits = unknown_bits | unknown(out);
        repeat (16) begin
            #(50 + {$random(seed)} % 3000);
            en = 1'b1;
            en_rise = $realtime;
            #(2000 + {$random(seed)} % 25000);
            en = 1'b0;
        end
        #3000;
        $display("unknown_outputs = %0d", $countones(unknown_bits));
        if (unknown_bits != 0) $display("unknown outputs, bits %b of {bias_en, pre_n, loop_en, sc_run, cmp_en, pgood}", unknown_bits);
        $finish(0);
    end
endmodule
