`timescale 1ns / 1ps

module tw_seq #(
    parameter int RESTART_CYCLES = 8,
    parameter int WINDOW_CYCLES = 32,
    parameter int PRECHARGE_CYCLES = 4,
    parameter int HOLD_RESET_CYCLES = 32,
    parameter int LOCK_CHANGES = 4,
    parameter int FAIL_CYCLES = 255 * 32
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
    output logic fail
);

    typedef enum logic [1:0] {
        GUARD,
        RESTART,
        WINDOW,
        FROZEN
    } phase_t;

    phase_t phase;
    logic [5:0] cycle;
    logic [13:0] elapsed;
    logic [3:0] changes;
    logic [1:0] edges;
    logic first_cycle;
    logic have_decision;
    logic last_dec;

    // two-flop synchronisers for the shifted analog outputs and the range pin
    logic [1:0] dec_sync, cmp_sync, range_sync;
    logic cmp_seen;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dec_sync <= 2'b00;
            cmp_sync <= 2'b00;
            range_sync <= 2'b00;
            cmp_seen <= 1'b0;
        end else begin
            dec_sync <= {dec_sync[0], dec};
            cmp_sync <= {cmp_sync[0], cmp};
            range_sync <= {range_sync[0], range};
            cmp_seen <= cmp_sync[1];
        end
    end

    wire dec_now = dec_sync[1];
    wire cmp_rise = cmp_sync[1] & ~cmp_seen;
    wire range_now = range_sync[1];

    // rising edges of cmp are counted up to the guard cycle's clock edge, so an
    // edge just after the shifted capture still counts, while the forced edge of
    // the restart (after that clock edge) does not. The synchroniser and the
    // edge detector add two cycles, so the window flag is delayed by three.
    logic [2:0] count_delay;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= GUARD;
            cycle <= '0;
            elapsed <= '0;
            changes <= '0;
            edges <= '0;
            first_cycle <= 1'b1;
            have_decision <= 1'b0;
            last_dec <= 1'b0;
            restart <= 1'b0;
            precharge <= 1'b0;
            share <= 1'b0;
            coarse <= 1'b1;
            hold_reset <= 1'b1;
            cal <= 1'b1;
            fast <= 1'b0;
            lock <= 1'b0;
            fail <= 1'b0;
            count_delay <= '0;
        end else if (range_now != fast) begin
            // a range change starts calibration again from the hold reset
            phase <= GUARD;
            cycle <= '0;
            elapsed <= '0;
            changes <= '0;
            edges <= '0;
            first_cycle <= 1'b1;
            have_decision <= 1'b0;
            restart <= 1'b0;
            precharge <= 1'b0;
            share <= 1'b0;
            coarse <= 1'b1;
            hold_reset <= 1'b1;
            cal <= 1'b1;
            fast <= range_now;
            lock <= 1'b0;
            fail <= 1'b0;
            count_delay <= '0;
        end else if (phase != FROZEN) begin
            elapsed <= elapsed + 1'b1;
            if (elapsed == FAIL_CYCLES - 1) begin
                fail <= 1'b1;
                phase <= FROZEN;
                restart <= 1'b0;
                precharge <= 1'b0;
                share <= 1'b0;
                cal <= 1'b0;
                hold_reset <= 1'b0;
            end else begin
                cycle <= cycle + 1'b1;

                // edge count, delayed by the synchroniser
                count_delay <= {count_delay[1:0], phase == WINDOW};
                if (count_delay[2] && cmp_rise && edges != 2'd3)
                    edges <= edges + 1'b1;

                case (phase)
                    // one cycle with restart and share low after the capture, so a
                    // fast restart shifter cannot force the comparator up before a
                    // slow precharge shifter opens the switch
                    GUARD: begin
                        phase <= RESTART;
                        cycle <= '0;
                        restart <= 1'b1;
                        share <= ~first_cycle;
                    end

                    RESTART: begin
                        if (cycle == 6'd2 && !first_cycle) begin
                            have_decision <= 1'b1;
                            last_dec <= dec_now;
                            if (edges >= 2'd2) begin
                                fail <= 1'b1;
                            end else if (have_decision && dec_now != last_dec) begin
                                if (coarse)
                                    coarse <= 1'b0;
                                else if (changes != 4'hf)
                                    changes <= changes + 1'b1;
                            end
                            edges <= '0;
                        end
                        if (cycle == (first_cycle ? HOLD_RESET_CYCLES : RESTART_CYCLES) - 1) begin
                            restart <= 1'b0;
                            share <= 1'b0;
                            hold_reset <= 1'b0;
                            first_cycle <= 1'b0;
                            cycle <= '0;
                            if (fail) begin
                                phase <= FROZEN;
                                cal <= 1'b0;
                            end else if (changes >= LOCK_CHANGES) begin
                                phase <= FROZEN;
                                lock <= 1'b1;
                                cal <= 1'b0;
                            end else begin
                                phase <= WINDOW;
                            end
                        end
                    end

                    WINDOW: begin
                        if (cycle == WINDOW_CYCLES - PRECHARGE_CYCLES - 1)
                            precharge <= 1'b1;
                        if (cycle == WINDOW_CYCLES - 1) begin
                            precharge <= 1'b0;
                            phase <= GUARD;
                            cycle <= '0;
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
