// Test-mode counter of ring tap edges over a window of 256 reference cycles.
`timescale 1ns/1ps

module tbpf_counter (
    input  logic        \ref ,  // escaped because ref is a SystemVerilog keyword
    input  logic [4:0]  tapp,
    input  logic [4:0]  tapn,
    input  logic        start,
    input  logic        en,
    input  logic        test,
    output logic [11:0] cnt_p,
    output logic [11:0] cnt_n,
    output logic        done
);

    typedef enum logic [2:0] {IDLE, CLEAR, SETTLE, COUNT, DRAIN} state_t;

    localparam logic [7:0] LAST_WINDOW_CYCLE = 8'd255;
    localparam logic [7:0] LAST_DRAIN_CYCLE  = 8'd15;

    // REFERENCE DOMAIN
    logic       start_meta, start_sync, start_last;
    logic       start_rise;
    logic       echo_p_meta, echo_p;
    logic       echo_n_meta, echo_n;
    logic       drained;
    state_t     state;
    logic [7:0] cycles;
    logic       clear;
    logic       window;

    // TAP DOMAINS
    logic [4:0] clock_p, clock_n;
    logic       counter_reset_n;
    logic [4:0] active_p, active_n;
    logic       any_active_p, any_active_n;

    // SYNCHRONISERS
    always_ff @(posedge \ref  or negedge en) begin
        if (!en) begin
            start_meta  <= 1'b0;
            start_sync  <= 1'b0;
            start_last  <= 1'b0;
            echo_p_meta <= 1'b0;
            echo_p      <= 1'b0;
            echo_n_meta <= 1'b0;
            echo_n      <= 1'b0;
        end else begin
            start_meta  <= start;
            start_sync  <= start_meta;
            start_last  <= start_sync;
            echo_p_meta <= any_active_p;
            echo_p      <= echo_p_meta;
            echo_n_meta <= any_active_n;
            echo_n      <= echo_n_meta;
        end
    end

    assign start_rise = start_sync & ~start_last;
    assign drained    = ~echo_p & ~echo_n;

    // WINDOW CONTROL
    // The counters are cleared one cycle before the window opens, so their
    // reset is released while the window flag is still low. A stopped tap
    // does not return its echo, and the drain then ends on the cycle limit.
    always_ff @(posedge \ref  or negedge en) begin
        if (!en) begin
            state  <= IDLE;
            cycles <= '0;
            clear  <= 1'b0;
            window <= 1'b0;
            done   <= 1'b0;
        end else if (start_rise) begin
            state  <= CLEAR;
            cycles <= '0;
            clear  <= 1'b1;
            window <= 1'b0;
            done   <= 1'b0;
        end else begin
            case (state)
                CLEAR: begin
                    clear <= 1'b0;
                    state <= SETTLE;
                end

                SETTLE: begin
                    window <= 1'b1;
                    state  <= COUNT;
                end

                COUNT: begin
                    cycles <= cycles + 8'd1;
                    if (cycles == LAST_WINDOW_CYCLE) begin
                        window <= 1'b0;
                        cycles <= '0;
                        state  <= DRAIN;
                    end
                end

                DRAIN: begin
                    cycles <= cycles + 8'd1;
                    if (drained || cycles == LAST_DRAIN_CYCLE) begin
                        done  <= 1'b1;
                        state <= IDLE;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // TAP CLOCKS
    // Every tap clocks its own counter. The parity of the five taps is no
    // clock, because a tap's rise is followed within a nanosecond by the
    // next tap's fall. A plain AND gates each tap, since test only changes
    // while the window flag is low, and a runt edge then moves no count.
    assign clock_p = {5{test}} & tapp;
    assign clock_n = {5{test}} & tapn;

    // The counter reset gates en with a flop output. It cannot glitch
    // high, because en low holds it asserted whatever clear does.
    assign counter_reset_n = en & ~clear;

    // TAP COUNTERS
    tbpf_ring_counter ring_p (
        .clock   (clock_p),
        .reset_n (counter_reset_n),
        .window  (window),
        .active  (active_p),
        .count   (cnt_p)
    );

    tbpf_ring_counter ring_n (
        .clock   (clock_n),
        .reset_n (counter_reset_n),
        .window  (window),
        .active  (active_n),
        .count   (cnt_n)
    );

    // The active flags rise only after the window opens and fall only after
    // it closes, so their OR cannot glitch and is synchronised as one echo.
    assign any_active_p = |active_p;
    assign any_active_n = |active_n;

endmodule

module tbpf_ring_counter (
    input  logic [4:0]  clock,
    input  logic        reset_n,
    input  logic        window,
    output logic [4:0]  active,
    output logic [11:0] count
);

    logic [4:0][9:0] tap_count;
    logic [12:0] total;

    for (genvar tap = 0; tap < 5; tap++) begin : taps
        tbpf_edge_counter counter (
            .edge_clock (clock[tap]),
            .reset_n    (reset_n),
            .window     (window),
            .active     (active[tap]),
            .count      (tap_count[tap])
        );
    end

    // SUM
    // The taps sit in five clock domains, so the sum is valid only once
    // DONE has risen. It saturates like the tap counters, whose limit of
    // 1023 lies far above the 384 edges of a 24 MHz ring in one window.
    assign total = 13'(tap_count[0]) + 13'(tap_count[1]) + 13'(tap_count[2])
                 + 13'(tap_count[3]) + 13'(tap_count[4]);
    assign count = (total > 13'd4095) ? 12'd4095 : total[11:0];

endmodule

module tbpf_edge_counter (
    input  logic       edge_clock,
    input  logic       reset_n,
    input  logic       window,
    output logic       active,  // window flag in the tap domain
    output logic [9:0] count
);

    logic window_meta;

    always_ff @(posedge edge_clock or negedge reset_n) begin
        if (!reset_n) begin
            window_meta <= 1'b0;
            active      <= 1'b0;
            count       <= '0;
        end else begin
            window_meta <= window;
            active      <= window_meta;
            if (active && !(&count))
                count <= count + 10'd1;
        end
    end

endmodule
