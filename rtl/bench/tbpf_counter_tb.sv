// Self-checking testbench of the test-mode counter on the real-number model, with its reset test.
`timescale 1ns/1ps

module tbpf_counter_tb;

    localparam real REF_PERIOD     = 62.5;      // ns
    localparam real REF_OFFSET     = 0.3;       // ns, keeps REF edges off the model's step grid
    localparam real STEP_NS        = 1.0;
    localparam int  TAPS           = 5;
    localparam int  WINDOW_CYCLES  = 256;
    localparam int  WINDOW_LATENCY = 5;         // REF edges from START to the window flag
    localparam int  DONE_CYCLES    = 20;        // latest DONE after the window closes
    localparam real RING_MIN_HZ    = 10.0e6;
    localparam real RING_MAX_HZ    = 24.0e6;
    localparam real INPUT_CM       = 0.6;
    localparam real LOCK_NS        = 5000.0;
    localparam real SETTLE_NS      = 2000.0;

    // The five taps of a ring rise at every fifth of a cycle, so a window counts the
    // fifth-cycle marks that its phase passes, which differs from five times the
    // ring cycles in the window by less than one.
    localparam real COUNT_TOLERANCE = 1.0;

    // STIMULUS
    logic       refclk     = 1'b0;
    logic       model_en   = 1'b0;
    logic       counter_en;                     // unknown until set, for the reset test
    logic       test       = 1'b1;
    logic       start      = 1'b0;
    logic [6:0] code       = 7'd19;
    real        vinp       = INPUT_CM;
    real        vinn       = INPUT_CM;
    real        vtest      = 0.0;

    // MODEL AND COUNTER
    real        voutp, voutn, freq_p_hz, freq_n_hz;
    logic [4:0] tapp, tapn;
    logic [11:0] cnt_p, cnt_n;
    logic       done;

    tbpf_model #(.STEP_S(STEP_NS * 1.0e-9)) model (
        .vinp      (vinp),
        .vinn      (vinn),
        .vtest     (vtest),
        .refclk    (refclk),
        .en        (model_en),
        .test      (test),
        .code      (code),
        .voutp     (voutp),
        .voutn     (voutn),
        .tapp      (tapp),
        .tapn      (tapn),
        .freq_p_hz (freq_p_hz),
        .freq_n_hz (freq_n_hz)
    );

    tbpf_counter counter (
        .\ref  (refclk),
        .tapp  (tapp),
        .tapn  (tapn),
        .start (start),
        .en    (counter_en),
        .test  (test),
        .cnt_p (cnt_p),
        .cnt_n (cnt_n),
        .done  (done)
    );

    // REFERENCE
    initial begin
        #(REF_OFFSET);
        forever begin
            refclk = 1'b1;
            #(REF_PERIOD / 2.0);
            refclk = 1'b0;
            #(REF_PERIOD / 2.0);
        end
    end

    // RING CYCLES
    // The model sets freq_*_hz at the end of each step for the phase it has just
    // added, so each sample just after a step end adds that step.
    real cycles_p = 0.0;
    real cycles_n = 0.0;

    initial begin
        #(STEP_NS / 100.0);
        forever begin
            cycles_p += freq_p_hz * STEP_NS * 1.0e-9;
            cycles_n += freq_n_hz * STEP_NS * 1.0e-9;
            #(STEP_NS);
        end
    end

    // CHECKS
    int checks   = 0;
    int failures = 0;

    function automatic real magnitude(input real value);
        return (value < 0.0) ? -value : value;
    endfunction

    // A ring that stood still would pass the count checks with zero edges.
    function automatic bit in_ring_range(input real edges);
        real window_s;
        window_s = WINDOW_CYCLES * REF_PERIOD * 1.0e-9;
        return edges >= TAPS * RING_MIN_HZ * window_s && edges <= TAPS * RING_MAX_HZ * window_s;
    endfunction

    function automatic void check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %0.1f ns: %s", $realtime, what);
        end
    endfunction

    // WINDOW TRACKING
    int  ref_edges     = 0;
    int  window_open   = -1;                    // REF edge numbers of the expected window
    int  window_close  = -1;
    int  done_from     = -1;                    // first REF edge at which DONE must be low
    int  done_rises    = 0;
    real done_rise_ns  = 0.0;
    real open_p, open_n, close_p, close_n;
    real close_ns;

    always @(posedge refclk) begin
        ref_edges++;
        if (ref_edges == window_open) begin
            open_p = cycles_p;
            open_n = cycles_n;
        end
        if (ref_edges == window_close) begin
            close_p  = cycles_p;
            close_n  = cycles_n;
            close_ns = $realtime;
        end

        // done as it stood just before this edge
        if (done_from >= 0 && ref_edges > done_from && ref_edges <= window_close)
            check(done === 1'b0, $sformatf("DONE is %b inside the window (REF edge %0d)", done, ref_edges));
    end

    always @(posedge done) begin
        done_rises++;
        done_rise_ns = $realtime;
    end

    // ONE WINDOW
    // START rises at phase_ns after a REF edge and lasts three REF cycles. With
    // step_level at zero VTEST holds, otherwise it steps there halfway through.
    task automatic run_window(input int number, input real level, input real phase_ns, input real step_level);
        int   edge_before;
        real  expected_p, expected_n, latency;
        logic [11:0] held_p, held_n;

        vtest = level;
        #(SETTLE_NS);

        @(posedge refclk);
        #(phase_ns);
        edge_before  = ref_edges;
        window_open  = edge_before + WINDOW_LATENCY;
        window_close = window_open + WINDOW_CYCLES;
        done_from    = edge_before + 3;
        done_rises   = 0;
        start = 1'b1;
        #(3.0 * REF_PERIOD);
        start = 1'b0;

        if (step_level != 0.0) begin
            wait (ref_edges == window_open + WINDOW_CYCLES / 2);
            vtest = step_level;
        end

        wait (ref_edges == window_close + DONE_CYCLES);
        check(done_rises == 1, $sformatf("window %0d: DONE rose %0d times", number, done_rises));
        latency = (done_rise_ns - close_ns) / REF_PERIOD;
        check(done_rises > 0 && latency > 0.0 && latency <= DONE_CYCLES,
              $sformatf("window %0d: DONE rose %0.1f REF cycles after the window", number, latency));
        check(done === 1'b1, $sformatf("window %0d: DONE is %b after the drain", number, done));

        expected_p = TAPS * (close_p - open_p);
        expected_n = TAPS * (close_n - open_n);
        check(in_ring_range(expected_p), $sformatf("window %0d: ring P ran outside its range (%0.1f edges)", number, expected_p));
        check(in_ring_range(expected_n), $sformatf("window %0d: ring N ran outside its range (%0.1f edges)", number, expected_n));
        check(magnitude(real'(cnt_p) - expected_p) <= COUNT_TOLERANCE,
              $sformatf("window %0d: cnt_p %0d, expected %0.2f", number, cnt_p, expected_p));
        check(magnitude(real'(cnt_n) - expected_n) <= COUNT_TOLERANCE,
              $sformatf("window %0d: cnt_n %0d, expected %0.2f", number, cnt_n, expected_n));
        $display("window %0d: vtest %0.3f V, START %0.1f ns after REF, cnt_p %0d (%0.2f), cnt_n %0d (%0.2f), DONE %0.1f cycles late",
                 number, level, phase_ns, cnt_p, expected_p, cnt_n, expected_n, latency);

        // the result holds until the next START
        held_p = cnt_p;
        held_n = cnt_n;
        #(REF_PERIOD * 8.0);
        check(done === 1'b1 && done_rises == 1 && cnt_p === held_p && cnt_n === held_n,
              $sformatf("window %0d: the result did not hold after DONE", number));
        done_from = -1;
    endtask

    // RESET TEST
    // The counter's EN toggles while the model's rings run and START pulses, and every
    // output bit is sampled for unknowns after each edge of EN. START comes while EN is
    // low, then for a whole window, then inside a window that EN cuts short, and on
    // either side of the last rise of EN.
    real reset_starts [5] = '{1300.0, 4300.0, 22000.0, 24500.0, 25300.0};   // ns

    int unknowns = 0;
    int samples  = 0;

    function automatic int unknown_outputs();
        logic [24:0] outputs;
        int count;
        outputs = {done, cnt_n, cnt_p};
        count   = 0;
        for (int bit_index = 0; bit_index < 25; bit_index++)
            if ($isunknown(outputs[bit_index])) count++;
        return count;
    endfunction

    task automatic sample_outputs(input int cycles);
        for (int cycle = 0; cycle < cycles; cycle++) begin
            @(negedge refclk);
            unknowns += unknown_outputs();
            samples++;
        end
    endtask

    initial begin
        if ($test$plusargs("reset_test")) begin
            counter_en = 1'b1;
            vtest = model.V_R;
            fork
                foreach (reset_starts[index]) begin
                    #(reset_starts[index] - $realtime);
                    start = 1'b1;
                    #(200.0);
                    start = 1'b0;
                end
            join_none
            #(100.0);
            model_en = 1'b1;

            // EN falls ahead of the first START, which would clear the counters itself
            #(900.0);
            @(negedge refclk);
            $display("unknown output bits before EN falls: %0d", unknown_outputs());
            counter_en = 1'b0;
            sample_outputs(32);

            counter_en = 1'b1;
            sample_outputs(320);

            counter_en = 1'b0;
            sample_outputs(32);

            counter_en = 1'b1;
            sample_outputs(32);

            $display("reset samples = %0d", samples);
            $display("reset_unknowns = %0d", unknowns);
        end else begin
            counter_en = 1'b0;
            vtest = model.V_R;
            #(100.0);
            model_en   = 1'b1;
            counter_en = 1'b1;
            #(LOCK_NS);

            run_window(1, model.V_R,        5.3, 0.0);
            run_window(2, model.V_R - 0.05, 17.1, 0.0);
            run_window(3, model.V_R + 0.05, 29.9, 0.0);
            run_window(4, 0.1,              41.7, 0.0);
            run_window(5, 1.1,              53.5, 0.0);
            run_window(6, model.V_R - 0.05, 61.1, model.V_R + 0.05);

            $display("checks = %0d", checks);
            $display("failures = %0d", failures);
        end
        $display("bench finished");
        $finish;
    end

endmodule
