`timescale 1ns / 1ps

// reset test of tw_seq: every output known in reset, whatever the inputs,
// and after release with known inputs
module tw_seq_reset_tb;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic range = 1'bx;
    logic dec = 1'bx;
    logic cmp = 1'bx;
    logic restart, precharge, share, coarse, hold_reset, cal, fast, lock, fail;

    tw_seq dut (.*);

    always #156.25 clk = ~clk;

    integer unknown_outputs = 0;
    task automatic sample(input string when);
        logic [8:0] outputs;
        outputs = {restart, precharge, share, coarse, hold_reset, cal, fast, lock, fail};
        for (int i = 0; i < 9; i++)
            if ($isunknown(outputs[i])) begin
                unknown_outputs++;
                $display("unknown output bit %0d %s at %0t ns", i, when, $realtime);
            end
    endtask

    initial begin
        // reset asserted from an unknown level, clock running, inputs unknown
        #1.0 rst_n = 1'b0;
        #1.0 sample("in reset");
        repeat (20) @(negedge clk) sample("in reset");

        // released with known inputs
        range = 1'b1;
        dec = 1'b0;
        cmp = 1'b1;
        @(negedge clk) rst_n = 1'b1;
        repeat (400) @(negedge clk) begin
            sample("after release");
            dec = $urandom_range(1);
            cmp = $urandom_range(1);
        end

        // reset again in the middle of a calibration
        rst_n = 1'b0;
        dec = 1'bx;
        #1.0 sample("in a second reset");

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
