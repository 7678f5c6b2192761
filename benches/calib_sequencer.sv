`timescale 1ns / 1ps

// the sequencer as the whole-circuit benches run it, with a timer that
// raises done a fixed number of clock cycles after lock to end the run
module calib_sequencer #(
    parameter int AFTER_LOCK_CYCLES = 464
) (
    input  logic clk,
    input  logic rst_n,
    input  logic range,
    input  logic dec,
    input  logic cmp,
    output logic restart,
    output logic precharge,
    output logic share,
    output logic coarse,
    output logic hold_reset,
    output logic cal,
    output logic fast,
    output logic lock,
    output logic fail,
    output logic done
);

    tw_seq sequencer (.*);

    logic [11:0] count;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            count <= '0;
        else if (lock && count != AFTER_LOCK_CYCLES)
            count <= count + 1'b1;
    end

    assign done = (count == AFTER_LOCK_CYCLES) || fail;

endmodule
