// ------------------------------------------------------------------------------
// qc_logic.sv   divider, phase decode, reset and lock
// ------------------------------------------------------------------------------

module qc_logic (
    input  logic clk,
    input  logic en,
    input  logic bias_ok,
    input  logic slow,
    input  logic pre_ok,
    output logic phi_r,
    output logic phi_c,
    output logic phi_z,
    output logic phi_s,
    output logic chop,
    output logic phi1,
    output logic phi2,
    output logic rst,
    output logic clk_out,
    output logic lock,
    output logic run,
    output logic acq_en
);

    localparam int LOCK_PERIODS = 32;

    // At ff_hot the squarer's falling edge takes about 4.8 ns, more than the 1.5 ns
    // that the flip-flops' clock pins allow, so the VCO clock gets a buffer of its own.
    logic vco_clock;

`ifdef SYNTHESIS
    sky130_fd_sc_hd__clkbuf_1 clk_buffer (.A(clk), .X(vco_clock));
`else
    assign vco_clock = clk;
`endif

    // Gray-code divide by 8, the only flip-flops on the VCO clock
    logic [2:0] gray;

    always_ff @(posedge vco_clock or negedge en) begin
        if (!en) begin
            gray <= 3'b000;
        end else begin
            case (gray)
                3'b000:  gray <= 3'b001;
                3'b001:  gray <= 3'b011;
                3'b011:  gray <= 3'b010;
                3'b010:  gray <= 3'b110;
                3'b110:  gray <= 3'b111;
                3'b111:  gray <= 3'b101;
                3'b101:  gray <= 3'b100;
                default: gray <= 3'b000;
            endcase
        end
    end

    // Phase decode
    // Every output edge follows a single counter bit, so a one-gate decode
    // cannot glitch. phi_z and phi_s edges both follow gray[0].
    logic count_0, count_01, count_3to6, count_7;

    assign count_0    = ~(gray[2] | gray[1] | gray[0]);
    assign count_01   = ~(gray[2] | gray[1]);
    assign count_3to6 = gray[0] ? gray[2] : gray[1];
    assign count_7    = gray[2] & ~gray[1] & ~gray[0];

    assign chop    = gray[2] ^ gray[1];
    assign phi1    = gray[0] & ~chop;
    assign phi2    = ~gray[0] & chop;

    // clk_out leaves the macro into 50 fF, so the netlist gets a buffer of its own
    logic out_clock;

    assign out_clock = gray[2];

`ifdef SYNTHESIS
    sky130_fd_sc_hd__buf_2 clk_out_buffer (.A(out_clock), .X(clk_out));
`else
    assign clk_out = out_clock;
`endif

    // Reset holds the branch switches open and C_SW discharged, and the
    // sampler closed. Release comes just after a clk_out edge (count 4), where
    // only phi_s changes.
    assign phi_r = count_0 & ~rst;
    assign phi_c = count_01 & ~rst;
    assign phi_z = count_3to6 | rst;
    assign phi_s = count_7 | rst;

    // Reset release on clk_out
    // run also starts the VCO and the replica behind vpre, so that nothing
    // toggles while the bias settles. vc and vcs are precharged to vpre while
    // rst and run are both high, so the ring already runs near lock, and the
    // release waits for pre_ok and then SETTLE_PERIODS more output periods.
    // The wait lets the reference chain, clocked near its lock rate, and the
    // reservoirs A and B reach their levels first; released earlier, M2 drains
    // vc into a B that is still chasing V_N. pre_ok is sampled by the first
    // flip-flop alone and held there, because qc_integ drops it once the
    // precharge ends.
    localparam int SETTLE_PERIODS = 16;

    logic       precharged;
    logic [4:0] settle_count;
    logic       released;

    assign run = en & bias_ok;

    always_ff @(posedge out_clock or negedge run) begin
        if (!run) begin
            precharged   <= 1'b0;
            settle_count <= '0;
            released     <= 1'b0;
        end else begin
            precharged <= precharged | pre_ok;
            if (precharged && !released) begin
                settle_count <= settle_count + 5'd1;
                released     <= (settle_count == 5'(SETTLE_PERIODS - 1));
            end
        end
    end

    assign rst = ~released;

    // Acquisition current
    // Armed at most once a reset, and only from a far start (slow: M2 under
    // I_b/30), then held for two output periods. slow is sampled by the
    // arming flip-flop alone, so a late resolution only moves the arming by
    // one period.
    logic acq_done;
    logic acq_second;
    logic arming;

    assign arming = slow & ~acq_en & ~acq_done;

    always_ff @(posedge out_clock or posedge rst) begin
        if (rst) begin
            acq_en     <= 1'b0;
            acq_done   <= 1'b0;
            acq_second <= 1'b0;
        end else if (acq_en) begin
            acq_second <= 1'b1;
            if (acq_second) begin
                acq_en   <= 1'b0;
                acq_done <= 1'b1;
            end
        end else if (arming) begin
            acq_en <= 1'b1;
        end
    end

    // Lock counter on clk_out
    // Restarts whenever the acquisition current arms or is on, and whenever the
    // detector still sees M2 far from lock. After a far start the current ends
    // long before the climb at I_b/C1 does, so a count from its end alone lets
    // lock rise early. slow reaches the counter through a flip-flop of its own.
    logic [4:0] periods;
    logic       slow_seen;

    always_ff @(posedge out_clock or posedge rst) begin
        if (rst) begin
            slow_seen <= 1'b0;
        end else begin
            slow_seen <= slow;
        end
    end

    always_ff @(posedge out_clock or posedge rst) begin
        if (rst) begin
            periods <= '0;
            lock    <= 1'b0;
        end else if (arming | acq_en | slow_seen) begin
            periods <= '0;
            lock    <= 1'b0;
        end else if (!lock) begin
            periods <= periods + 5'd1;
            lock    <= (periods == 5'(LOCK_PERIODS - 1));
        end
    end

endmodule
