`timescale 1ns / 1ps

// self-checking testbench of tw_seq around a behavioural model of the analog loop
module tw_seq_tb;

    localparam real TREF = 10000.0;
    localparam real TCLK = TREF / 32.0;
    localparam real VDD = 3.3;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic range = 1'b1;
    logic dec_lv;
    logic cmp_lv;
    logic restart, precharge, share, coarse, hold_reset, cal, fast, lock, fail;

    tw_seq dut (
        .clk, .rst_n, .range, .dec(dec_lv), .cmp(cmp_lv),
        .restart, .precharge, .share, .coarse, .hold_reset, .cal, .fast, .lock, .fail
    );

    always #(TCLK / 2.0) clk = ~clk;

    // shifter delays, unequal on purpose: a fast restart rise against a slow
    // precharge fall is the case where the forced comparator reaches the capture
    real restart_rise = 30.0, restart_fall = 60.0;
    real precharge_rise = 60.0, precharge_fall = 100.0;
    real lsdn_delay = 60.0;

    logic restart_hv, precharge_hv, share_hv, coarse_hv, hold_hv;
    always @(restart) restart_hv <= #(restart ? restart_rise : restart_fall) restart;
    always @(precharge) precharge_hv <= #(precharge ? precharge_rise : precharge_fall) precharge;
    always @(share) share_hv <= #50.0 share;
    always @(coarse) coarse_hv <= #50.0 coarse;
    always @(hold_reset) hold_hv <= #50.0 hold_reset;

    // analog loop: the period falls as the hold voltage vh rises
    real untrimmed = 1.2;        // untrimmed period at vh = vdd/2, in reference periods
    real trim_gain = 0.6;        // relative current change per volt of vh
    real fine_share = 1.0 / 250.0;
    real coarse_share = 4.0 / 250.0;
    real vh = VDD / 2.0;
    real released_at = 0.0;
    logic cs_high = 1'b0;
    logic dec_hv = 1'b0;
    logic cmpo;

    function automatic real period();
        real current;
        current = 1.0 + trim_gain * (vh - VDD / 2.0);
        if (current < 0.05) current = 0.05;
        return untrimmed * TREF / current;
    endfunction

    // the comparator is forced up during restart, then rises for half a period and falls for half
    always @(restart_hv) if (!restart_hv) released_at = $realtime;
    always begin
        #1.0;
        if (restart_hv)
            cmpo = 1'b1;
        else
            cmpo = ($realtime - released_at) - period() * $floor(($realtime - released_at) / period())
                   < period() / 2.0;
    end
    always @(cmpo) cmp_lv <= #lsdn_delay cmpo;

    // capture on the shifted precharge edge, sharing in the restart that follows
    always @(negedge precharge_hv) begin
        cs_high = ~cmpo;
        dec_hv = cmpo;
    end
    always @(dec_hv) dec_lv <= #lsdn_delay dec_hv;
    always @(posedge share_hv) begin
        real a;
        a = coarse_hv ? coarse_share : fine_share;
        vh = vh + a * ((cs_high ? VDD : 0.0) - vh);
    end
    always @(posedge hold_hv) vh = VDD / 2.0;

    // checks
    integer failures = 0;
    task automatic check(input logic condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL at %0t ns: %s", $realtime, what);
        end
    endtask

    // release to capture is exactly 32 cycles, and restart and share stay low
    // for one cycle after the capture
    integer cycles_since_release = -1;
    integer cycles_since_capture = -1;
    logic last_restart = 1'b0, last_precharge = 1'b0;
    always @(posedge clk) begin
        #1.0;
        if (last_restart && !restart) cycles_since_release = 0;
        else if (cycles_since_release >= 0) cycles_since_release++;
        if (last_precharge && !precharge) begin
            check(cycles_since_release == 32, $sformatf("capture %0d cycles after release", cycles_since_release));
            check(!restart && !share, "restart or share with the capture");
            cycles_since_capture = 0;
        end else if (cycles_since_capture >= 0) begin
            cycles_since_capture++;
            if (cycles_since_capture == 1)
                check(restart, "no restart one cycle after the capture");
        end
        if (lock)
            check(!restart && !share && !precharge && !cal, "loop still running after lock");
        last_restart = restart;
        last_precharge = precharge;
    end

    // one calibration from reset, returning the reference periods to lock
    task automatic calibrate(input real start_period, output real lock_periods, output logic failed);
        real released;
        untrimmed = start_period;
        rst_n = 1'b0;
        cycles_since_release = -1;
        cycles_since_capture = -1;
        #(3.0 * TCLK);
        check(!lock && !fail && hold_reset && cal, "outputs in reset");
        rst_n = 1'b1;
        released = $realtime;
        fork
            wait (lock || fail);
            #(300.0 * TREF);
        join_any
        disable fork;
        lock_periods = ($realtime - released) / TREF;
        failed = fail;
    endtask

    real lock_periods, error;
    real start[3] = '{0.75, 1.0, 1.5};
    logic failed;

    initial begin
        // untrimmed extremes of the capture range
        foreach (start[i]) begin
            calibrate(start[i], lock_periods, failed);
            error = 100.0 * (period() - TREF) / TREF;
            $display("untrimmed %.2f Tref: lock after %.1f Tref, period error %.2f%%, vh %.3f V",
                     start[i], lock_periods, error, vh);
            check(!failed && lock, "no lock");
            check(lock_periods <= 128.0, "lock later than 128 reference periods");
            check(error < 2.0 && error > -2.0, "locked period off by more than 2%");
            #(20.0 * TREF);
            check(lock && !fail, "lock not held");
        end

        // below the capture range the loop would settle on Tref/2: fail, never lock
        calibrate(0.6, lock_periods, failed);
        check(failed, "no fail at 0.6 Tref");
        check(!lock, "false lock at 0.6 Tref");

        // no trim at all: fail after 255 reference periods
        trim_gain = 0.0;
        calibrate(1.4, lock_periods, failed);
        check(failed && !lock, "no fail without trim");
        check(lock_periods > 254.0 && lock_periods < 256.0,
              $sformatf("fail after %.1f reference periods", lock_periods));
        trim_gain = 0.6;

        // a range change starts calibration again from the hold reset
        calibrate(1.2, lock_periods, failed);
        range = 1'b0;
        #(4.0 * TCLK);
        check(!lock && hold_reset && cal && !fast, "range change did not restart calibration");
        wait (lock || fail);
        check(lock && !fast, "no lock in the slow range");
        range = 1'b1;

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
