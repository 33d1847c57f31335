// Benches around the model: the wake-up of the parameter run and the long records, chosen by RECORD.

// The parameter run's values come as a macro from a file compiled ahead of this one.
`ifndef LDO_MODEL_PARAMETERS
`define LDO_MODEL_PARAMETERS
`endif

module ldo_model_tb #(
    parameter string RECORD = "wakeup",   // wakeup, load, vin or pulses
    parameter string OUT = "model.csv",
    parameter real VIN = 1.8,             // V
    parameter real ILOAD = 5.0e-3         // A
);
    timeunit 1ns;
    timeprecision 1ps;

    logic en;
    logic clk;
    logic clock_running = 1'b1;
    real vin = VIN;
    real iload = ILOAD;
    real vout;
    logic pgood;

    ldo_model #(`LDO_MODEL_PARAMETERS) dut (
        .en(en), .clk(clk), .vin(vin), .iload(iload),
        .vout(vout), .pgood(pgood), .cmp(), .steps()
    );

    // EN falls from unknown at 1 ns: the sequencer's asynchronous reset
    initial #1 en = 1'b0;

    // CLK at 1 MHz, rising at k + 0.5 us as in the benches; a stopped clock holds its level
    initial clk = 1'b0;
    always #500 if (clock_running) clk = !clk;

    integer file;

    task automatic sample_every(input real period_ns, input real until_ns);
        while ($realtime < until_ns) begin
            $fwrite(file, "%.9e,%.6f,%0d,%0d,%0d\n", $realtime * 1.0e-9, vout, pgood, en, clock_running);
            #(period_ns);
        end
    endtask

    // one load or VIN point: hold, then write the settled VOUT
    task automatic hold_and_write(input real x, input real hold_ns);
        #(hold_ns);
        $fwrite(file, "%.6e,%.6f\n", x, vout);
    endtask

    real point;
    integer index;
    string record;   // a string variable: Icarus cannot compare a -P string parameter of another length

    initial begin
        record = RECORD;
        file = $fopen(OUT, "w");
        if (file == 0) begin
            $display("error: cannot write %s", OUT);
            $finish;
        end

        if (record == "wakeup") begin
            // EN rises at 1 us, as in the wake-up bench; samples between the steps
            $fwrite(file, "time_s,vout_v,pgood,en,clock_running\n");
            #5;
            fork
                sample_every(10.0, 40010.0);
                #995 en = 1'b1;
            join
        end else if (record == "load") begin
            // woken at 50 uA, then 21 loads from 50 uA to 5 mA, 20 us each
            $fwrite(file, "iload_a,vout_v\n");
            iload = 50.0e-6;
            #1000 en = 1'b1;
            #39000;
            for (index = 0; index <= 20; index++) begin
                point = 50.0e-6 * 10.0 ** (index / 10.0);
                iload = point;
                hold_and_write(point, 20000.0);
            end
        end else if (record == "vin") begin
            // woken at 1.62 V, then VIN from 1.62 to 1.98 V in 19 points, 20 us each
            $fwrite(file, "vin_v,vout_v\n");
            vin = 1.62;
            #1000 en = 1'b1;
            #39000;
            for (index = 0; index <= 18; index++) begin
                point = 1.62 + 0.02 * index;
                vin = point;
                hold_and_write(point, 20000.0);
            end
        end else if (record == "pulses") begin
            // 1 ms: EN pulses of 20, 3 and 0.3 us, clock stops low and high, a 200 mA overload
            $fwrite(file, "time_s,vout_v,pgood,en,clock_running\n");
            #5;
            fork
                sample_every(100.0, 1.0e6);
                begin
                    #995 en = 1'b1;
                    #99000 en = 1'b0;        // 100 us
                    #20000 en = 1'b1;        // 120 us
                    #80000 en = 1'b0;        // 200 us
                    #3000 en = 1'b1;         // 203 us
                    #97000 en = 1'b0;        // 300 us
                    #300 en = 1'b1;          // 300.3 us
                    #99700;                  // 400 us: clock stops low for 50 us
                    wait (clk == 1'b0) clock_running = 1'b0;
                    #50000 clock_running = 1'b1;
                    #50000;                  // 500 us: clock stops high for 50 us
                    wait (clk == 1'b1) clock_running = 1'b0;
                    #50000 clock_running = 1'b1;
                    #50000 iload = 0.2;      // 600 us: overload for 20 us
                    #20000 iload = ILOAD;
                    #80000;                  // 700 us: EN falls with the clock stopped
                    clock_running = 1'b0;
                    #10000 en = 1'b0;
                    #10000 clock_running = 1'b1;
                    #10000 en = 1'b1;        // 730 us
                end
            join
        end else begin
            $display("error: unknown record %s", record);
        end

        $fclose(file);
        $finish;
    end
endmodule
