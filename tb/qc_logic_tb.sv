// ------------------------------------------------------------------------------
// qc_logic_tb.sv   self-checking testbench of qc_logic
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module qc_logic_tb;

    localparam real CLK_PERIOD   = 15625.0;  // 64 kHz VCO
    localparam int  LOCK_PERIODS = 32;
    localparam int  ACQ_PERIODS  = 2;
    localparam int  SETTLE_PERIODS = 16;

    logic clk = 1'b0;
    logic en;
    logic bias_ok;
    logic slow;
    logic precharged;
    logic pre_ok;
    logic phi_r, phi_c, phi_z, phi_s, chop, phi1, phi2, rst, clk_out, lock, run, acq_en;

    // qc_integ drives pre_ok only while the precharge runs
    assign pre_ok = precharged & rst & en & bias_ok;

    qc_logic dut (
        .clk(clk), .en(en), .bias_ok(bias_ok), .slow(slow), .pre_ok(pre_ok),
        .phi_r(phi_r), .phi_c(phi_c), .phi_z(phi_z), .phi_s(phi_s), .chop(chop),
        .phi1(phi1), .phi2(phi2), .rst(rst), .clk_out(clk_out), .lock(lock),
        .run(run), .acq_en(acq_en)
    );

    always #(CLK_PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // reference model
    // ------------------------------------------------------------------------
    int  count = 0;           // binary count of VCO periods, 0..7
    int  locked_edges = 0;    // clk_out rising edges without the acquisition current
    int  acq_edges = 0;       // clk_out rising edges with the acquisition current on
    bit  precharge_seen = 1'b0;
    int  settle_edges = 0;
    bit  expect_rst = 1'b1;
    bit  expect_lock = 1'b0;
    bit  expect_acq = 1'b0;
    bit  acq_over = 1'b0;
    int  arm_count = 0;

    always @(posedge clk or negedge en) begin
        if (!en) begin
            count <= 0;
        end else begin
            count <= (count + 1) % 8;
        end
    end

    // clk_out rises where the count goes from 3 to 4
    always @(posedge clk) begin
        if (en && bias_ok && count == 3) begin
            if (!expect_rst) begin
                if (expect_acq) begin
                    acq_edges = acq_edges + 1;
                    locked_edges = 0;
                    if (acq_edges == ACQ_PERIODS) begin
                        expect_acq = 1'b0;
                        acq_over = 1'b1;
                    end
                end else if (slow && !acq_over) begin
                    expect_acq = 1'b1;
                    expect_lock = 1'b0;
                    acq_edges = 0;
                    locked_edges = 0;
                    arm_count = arm_count + 1;
                end else if (!expect_lock) begin
                    locked_edges = locked_edges + 1;
                    if (locked_edges == LOCK_PERIODS) begin
                        expect_lock = 1'b1;
                    end
                end
            end
            if (precharge_seen && expect_rst) begin
                settle_edges = settle_edges + 1;
                if (settle_edges == SETTLE_PERIODS) begin
                    expect_rst = 1'b0;
                end
            end
            precharge_seen = precharge_seen | pre_ok;
        end
    end

    always @(negedge en or negedge bias_ok) begin
        precharge_seen = 1'b0;
        settle_edges = 0;
        locked_edges = 0;
        acq_edges = 0;
        expect_rst = 1'b1;
        expect_lock = 1'b0;
        expect_acq = 1'b0;
        acq_over = 1'b0;
    end

    // ------------------------------------------------------------------------
    // checks
    // ------------------------------------------------------------------------
    int checks = 0;
    int failures = 0;

    task automatic check(input string name, input logic actual, input bit expected);
        checks = checks + 1;
        if (actual !== expected) begin
            failures = failures + 1;
            if (failures <= 20) begin
                $display("FAIL %t: %s is %b, expected %b (count %0d)", $time, name, actual, expected,
                         count);
            end
        end
    endtask

    task automatic check_all();
        bit in_reset;
        in_reset = expect_rst;
        check("phi_r",   phi_r,   !in_reset && count == 0);
        check("phi_c",   phi_c,   !in_reset && (count == 0 || count == 1));
        check("phi_z",   phi_z,   in_reset || (count >= 3 && count <= 6));
        check("phi_s",   phi_s,   in_reset || count == 7);
        check("chop",    chop,    count == 2 || count == 3 || count == 6 || count == 7);
        check("phi1",    phi1,    count == 1 || count == 5);
        check("phi2",    phi2,    count == 3 || count == 7);
        check("clk_out", clk_out, count >= 4);
        check("rst",     rst,     in_reset);
        check("lock",    lock,    expect_lock);
        check("acq_en",  acq_en,  expect_acq);
        check("run",     run,     en && bias_ok);
    endtask

    // outputs are compared in the middle of every VCO period
    always @(negedge clk) begin
        check_all();
    end

    // no output may ever be unknown once en has been low
    bit watch_unknown = 1'b0;

    always @(phi_r, phi_c, phi_z, phi_s, chop, phi1, phi2, rst, clk_out, lock, run, acq_en) begin
        if (watch_unknown && (^{phi_r, phi_c, phi_z, phi_s, chop, phi1, phi2, rst, clk_out, lock, run, acq_en}) === 1'bx) begin
            failures = failures + 1;
            if (failures <= 20) begin
                $display("FAIL %t: unknown output %b", $time, {phi_r, phi_c, phi_z, phi_s, chop, phi1, phi2, rst, clk_out, lock, run, acq_en});
            end
        end
    end

    // reset must assert at once, without a clock edge
    task automatic check_async_reset();
        #1;
        check("rst at once", rst, 1'b1);
        check("lock at once", lock, 1'b0);
        check("acq_en at once", acq_en, 1'b0);
        check("phi_r in reset", phi_r, 1'b0);
        check("phi_c in reset", phi_c, 1'b0);
        check("phi_z in reset", phi_z, 1'b1);
        check("phi_s in reset", phi_s, 1'b1);
    endtask

    // ------------------------------------------------------------------------
    // sequence
    // ------------------------------------------------------------------------
    task automatic wait_out_periods(input int periods);
        repeat (8 * periods) @(posedge clk);
    endtask

    int release_time;
    int lock_time;

    // an edge that never comes must fail, not hang
    initial begin
        #(2500 * 8 * CLK_PERIOD);
        $fatal(1, "qc_logic_tb: FAILED, timed out with %0d failures", failures);
    end

    initial begin
        $timeformat(-9, 0, " ns", 12);

        // power-up: inputs unknown, then low, which is the edge that the
        // asynchronous resets see
        #10;
        en = 1'b0;
        bias_ok = 1'b0;
        slow = 1'b1;
        precharged = 1'b0;

        // disabled, with the clock still running
        #(3.3 * CLK_PERIOD);
        watch_unknown = 1'b1;
        check_all();
        check("counter held", clk_out, 1'b0);

        // enabled, bias not yet good: phases run in reset
        #(2.7 * CLK_PERIOD) en = 1'b1;
        wait_out_periods(5);

        // bias good at an odd time, precharge still running: no release
        #(0.37 * CLK_PERIOD) bias_ok = 1'b1;
        #(0.2 * CLK_PERIOD) slow = 1'b0;
        wait_out_periods(6);
        check("held for the precharge", rst, 1'b1);

        // precharge done: release after the settling wait, no acquisition
        #(0.29 * CLK_PERIOD) precharged = 1'b1;
        @(negedge rst);
        release_time = $time;
        @(posedge lock);
        lock_time = $time;
        check("lock delay", (lock_time - release_time) > (LOCK_PERIODS - 1) * 8 * CLK_PERIOD, 1'b1);
        check("lock delay", (lock_time - release_time) < (LOCK_PERIODS + 1) * 8 * CLK_PERIOD, 1'b1);
        check("no acquisition near lock", arm_count == 0, 1'b1);
        wait_out_periods(4);

        // a far start after lock: arms once, two periods, lock again 32 later
        #(0.53 * CLK_PERIOD) slow = 1'b1;
        wait_out_periods(12);
        check("armed once", arm_count == 1, 1'b1);
        #(0.41 * CLK_PERIOD) slow = 1'b0;
        wait_out_periods(6);
        #(0.66 * CLK_PERIOD) slow = 1'b1;
        wait_out_periods(3);
        #(0.12 * CLK_PERIOD) slow = 1'b0;
        check("off until reset", arm_count == 1, 1'b1);
        wait_out_periods(40);

        // bias drops mid-period with the ring far below lock
        #(0.61 * CLK_PERIOD) bias_ok = 1'b0;
        check_async_reset();
        slow = 1'b1;
        wait_out_periods(3);
        #(0.2 * CLK_PERIOD) bias_ok = 1'b1;
        wait_out_periods(50);
        check("armed after the release", arm_count == 2, 1'b1);
        slow = 1'b0;

        // en drops: counter and reset clear at once
        #(0.43 * CLK_PERIOD) en = 1'b0;
        check_async_reset();
        check("counter cleared", clk_out, 1'b0);
        check("phi1 cleared", phi1, 1'b0);
        check("run cleared", run, 1'b0);
        wait_out_periods(2);

        // en returns with the bias already good
        #(0.19 * CLK_PERIOD) en = 1'b1;
        wait_out_periods(40);

        // short bias dropout, shorter than a VCO period, precharge slow this time
        precharged = 1'b0;
        #(0.3 * CLK_PERIOD) bias_ok = 1'b0;
        check_async_reset();
        #(0.1 * CLK_PERIOD) bias_ok = 1'b1;
        wait_out_periods(4);
        check("held for the second precharge", rst, 1'b1);

        // pre_ok seen once and then lost while the references settle
        precharged = 1'b1;
        wait_out_periods(2);
        precharged = 1'b0;
        wait_out_periods(40);
        check("released after a brief pre_ok", rst, 1'b0);
        check("no arming without slow", arm_count == 2, 1'b1);

        $display("qc_logic_tb: %0d checks, %0d failures", checks, failures);
        if (checks < 100 || failures != 0) begin
            $fatal(1, "qc_logic_tb: FAILED");
        end
        $display("qc_logic_tb: PASSED");
        $finish;
    end

endmodule
