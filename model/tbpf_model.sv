// Real-number model of the tbpf macro.
`timescale 1ns/1ps

module tbpf_model #(
    // SUPPLY AND RINGS
    parameter real VDD            = 1.2,       // tt
    parameter real V_R            = 0.497,     // model_ring bench, tt
    parameter real F_RING_HZ      = 16.0e6,    // replica locked to REF, model_ring bench, tt
    parameter real K_VCO_P_HZ     = 8.33e6,    // Hz/V, rings driven apart, model_ring bench, tt
    parameter real K_VCO_N_HZ     = 8.33e6,    // Hz/V, rings driven apart, model_ring bench, tt
    parameter real RING_OFFSET_HZ = 0.0,       // ring P less ring N at equal control, model_ring bench, tt

    // PLL
    parameter real K_B_HZ         = 12.74e6,   // Hz/V, REF step, model_ring bench, tt
    parameter real VB_LOCK        = 0.577,     // vb at lock, model_ring bench, tt
    parameter real TAU_VB_S       = 26.4e-9,   // 48 kOhm and 0.55 pF, tbpf_loop
    parameter real TAU_VBS_S      = 80.0e-9,   // 100 kOhm and 0.8 pF, tbpf_loop
    parameter real TAU_BRANCH_S   = 100.0e-9,  // own fine branch of each signal ring, tbpf_core
    parameter real TAU_BIAS_S     = 0.48e-6,   // replica at 90 % of its frequency after EN, model_ring bench, tt
    parameter real LATE_DELAY_S   = 3.0e-9,    // ring P tap 1 to late, tbpf_core
    parameter real ARM_DELAY_S    = 100.0e-9,  // go to armgo, tbpf_core

    // G_M
    // The loop delay is set from the tank's net loss in the transistor ring-down that the model
    // bench runs, because the delay from the loop_delay bench still moves with its fit window.
    // The row model_f0 therefore compares f0 alone, and Q matches by construction.
    parameter real FIXED_UNITS    = 7.0,       // tail units at CODE 0, tbpf_gm
    parameter real I_UNIT_A       = 0.1462e-6, // tail unit at CODE 0, model_tank bench, tt
    parameter real I_UNIT_TOP_A   = 0.1454e-6, // tail unit at CODE 127, model_tank bench, tt
    parameter real TAU_LOOP_S     = 10.36e-9,  // model bench ring-down at CODE 20, tt

    // TANK
    parameter real C_DIFF_F       = 10.64e-12, // differential C_T with the pin loads at CODE 0, model_tank bench, tt
    parameter real C_BIT3_F       = -0.03e-12, // C_T added by the loss branch of CODE bit 3, model_tank bench, tt
    parameter real C_BIT4_F       = -0.03e-12, // bit 4, model_tank bench, tt
    parameter real C_BIT5_F       = 0.0,       // bit 5, model_tank bench, tt
    parameter real C_BIT6_F       = 0.04e-12,  // bit 6, model_tank bench, tt
    parameter real C_NODE_F       = 5.8e-12,   // each node to ground with its pin load, .ac at tt, common mode only
    parameter real R_IN_OHM       = 133.0e3,   // each input resistor, model_tank bench, tt
    parameter real G_FIXED_S      = 4.69e-6,   // between the nodes at CODE 0, model_tank bench, tt
    parameter real G_BIT3_S       = 0.64e-6,   // loss switched by CODE bit 3, model_tank bench, tt
    parameter real G_BIT4_S       = 1.63e-6,   // bit 4, model_tank bench, tt
    parameter real G_BIT5_S       = 4.07e-6,   // bit 5, model_tank bench, tt
    parameter real G_BIT6_S       = 7.91e-6,   // bit 6, model_tank bench, tt
    parameter real G_CMFB_S       = 0.5e-3,    // stand-in for the CMFB loop, a node, within its 5 mV static error
    parameter real I_CMFB_MAX_A   = 5.0e-6,    // CMFB authority a node, tbpf_cmfb
    parameter real R_TEST_OHM     = 3.0e3,     // test switch, estimate under the 4.3 kOhm worst case of tbpf_testsw

    // INTEGRATION
    parameter real STEP_S         = 1.0e-9
) (
    input  real        vinp,
    input  real        vinn,
    input  real        vtest,
    input  logic       refclk,
    input  logic       en,
    input  logic       test,
    input  logic [6:0] code,
    output real        voutp,
    output real        voutn,
    output logic [4:0] tapp,
    output logic [4:0] tapn,
    output real        freq_p_hz,
    output real        freq_n_hz
);

    localparam int  CELLS        = 5;
    localparam real R_SOURCE_OHM = 500.0;      // half of the 1 kOhm differential source
    localparam real REST_PHASE   = 0.4;        // a held ring, one stage delay before tap 0 falls
    localparam int  HISTORY      = 1024;       // loop delay line, in steps

    // STATE
    real phase_p, phase_n, phase_r;            // ring phases in cycles
    real vb, vbs, vfine;                       // loop filter, signal-ring node, ring branches
    real bias;                                 // start of the ring bias, 0 to 1
    real vp, vn;                               // tank nodes
    real now_s, en_time_s, go_time_s;
    logic start, arm, ready, go_last, en_last;
    logic first_step;

    real current_history [HISTORY];            // differential G_M current into tankp, a step average
    int  history_head;

    // REFERENCE EDGES
    // Every REF edge is stamped, so the detector's high time inside a step is exact.
    real  ref_edge_ns;
    logic ref_level, ref_before;

    initial begin
        ref_edge_ns = -1.0;
        ref_level   = 1'b0;
        ref_before  = 1'b0;
    end

    always @(refclk) begin
        ref_before  = ref_level;
        ref_level   = (refclk === 1'b1);
        ref_edge_ns = $realtime;
    end

    // PHASE HELPERS
    function automatic real fraction(input real x);
        return x - $floor(x);
    endfunction

    // A tap is high for the first half of its phase cycle.
    function automatic logic tap_level(input real phase);
        return fraction(phase) < 0.5;
    endfunction

    // Fraction of the step at which a linearly moving phase crosses its next half cycle, 2 if none.
    function automatic real edge_time(input real start_phase, input real end_phase);
        real boundary;
        boundary = ($floor(2.0 * start_phase) + 1.0) / 2.0;
        if (end_phase >= boundary && end_phase > start_phase)
            return (boundary - start_phase) / (end_phase - start_phase);
        return 2.0;
    endfunction

    // High time of the XOR of two square waves inside one step, as a fraction of the step.
    // Each wave changes at most once a step, because a half cycle is far longer than the step.
    function automatic real xor_high(input logic level_a, input real edge_a,
                                     input logic level_b, input real edge_b);
        real first, second, high, last;
        logic level;
        first  = (edge_a < edge_b) ? edge_a : edge_b;
        second = (edge_a < edge_b) ? edge_b : edge_a;
        level  = level_a ^ level_b;
        high   = 0.0;
        last   = 0.0;
        if (first <= 1.0) begin
            if (level) high += first - last;
            last  = first;
            level = ~level;
        end
        if (second <= 1.0) begin
            if (level) high += second - last;
            last  = second;
            level = ~level;
        end
        if (level) high += 1.0 - last;
        return high;
    endfunction

    // Tap k of a five-stage ring is tap k-1 inverted and one stage delay (a tenth of a cycle) later.
    function automatic real tap_offset(input int k);
        return fraction(0.4 * k);
    endfunction

    // CODE
    // The unit current moves slightly with code, so it is interpolated between the ends.
    function automatic real tail_current(input logic [6:0] value);
        return (FIXED_UNITS + value) * (I_UNIT_A + (I_UNIT_TOP_A - I_UNIT_A) * value / 127.0);
    endfunction

    function automatic real code_loss(input logic [3:0] bits);
        return (bits[0] ? G_BIT3_S : 0.0) + (bits[1] ? G_BIT4_S : 0.0)
             + (bits[2] ? G_BIT5_S : 0.0) + (bits[3] ? G_BIT6_S : 0.0);
    endfunction

    function automatic real tank_capacitance(input logic [3:0] bits);
        return C_DIFF_F + (bits[0] ? C_BIT3_F : 0.0) + (bits[1] ? C_BIT4_F : 0.0)
             + (bits[2] ? C_BIT5_F : 0.0) + (bits[3] ? C_BIT6_F : 0.0);
    endfunction

    // LOOP DELAY
    // The delay line holds step averages, so a delay between two steps is interpolated linearly.
    function automatic real delayed_current();
        real steps, weight;
        int  whole, older, newer;
        steps  = TAU_LOOP_S / STEP_S;
        whole  = int'($floor(steps));
        weight = steps - whole;
        newer  = (history_head - whole + 2 * HISTORY) % HISTORY;
        older  = (history_head - whole - 1 + 2 * HISTORY) % HISTORY;
        return (1.0 - weight) * current_history[newer] + weight * current_history[older];
    endfunction

    // STEP
    task automatic advance();
        real h, step_start_ns, f_p, f_n, f_r, start_p, start_n, start_r, end_p, end_n, end_r;
        real late_start, late_end, late_edge, release_edge, ref_edge, pd_high, vfinal;
        real gm_high, i_gm, c_between, c_self, g_p, g_n, g_b, i_p, i_n, i_cm;
        real a11, a22, a12, b1, b2, det;
        logic go, gm_on, enn, late_before, late_after, ref_start;
        int k;

        // $realtime is copied first, because Verilator reads it as an integer inside a wider expression.
        h             = STEP_S;
        step_start_ns = $realtime;
        step_start_ns = step_start_ns - STEP_S * 1.0e9;
        now_s         = step_start_ns * 1.0e-9;
        go            = en && !test;

        // bias start
        if (en && !en_last) en_time_s = now_s;
        bias = en ? 1.0 - $exp(-(now_s + h - en_time_s) / TAU_BIAS_S) : 0.0;

        // ring frequencies
        f_r = bias * (F_RING_HZ + K_B_HZ * (vb - VB_LOCK));
        f_p = bias * (F_RING_HZ + RING_OFFSET_HZ / 2.0 + K_B_HZ * (vfine - VB_LOCK)
                      + K_VCO_P_HZ * (vp - V_R));
        f_n = bias * (F_RING_HZ - RING_OFFSET_HZ / 2.0 + K_B_HZ * (vfine - VB_LOCK)
                      + K_VCO_N_HZ * (vn - V_R));
        if (f_r < 0.0) f_r = 0.0;
        if (f_p < 0.0) f_p = 0.0;
        if (f_n < 0.0) f_n = 0.0;

        // phase integrators
        start_p = phase_p;
        start_n = phase_n;
        start_r = phase_r;
        end_p   = en ? phase_p + f_p * h : REST_PHASE;
        end_r   = en ? phase_r + f_r * h : REST_PHASE;
        end_n   = phase_n + f_n * h;

        // start latch
        // late is ring P's tap 1 a fixed delay later, read from ring P's phase.
        late_start  = start_p + tap_offset(1) - f_p * LATE_DELAY_S;
        late_end    = end_p + tap_offset(1) - f_p * LATE_DELAY_S;
        late_before = tap_level(late_start);
        late_after  = tap_level(late_end);
        late_edge   = edge_time(late_start, late_end);
        if (go && !go_last) go_time_s = now_s;
        enn = start || (test && en);
        if (!go) start = 1'b0;
        if (!en) begin
            arm   = 1'b1;
            ready = 1'b1;
        end else if (test) begin
            arm   = 1'b0;
            ready = 1'b0;
        end else begin
            if (late_after && now_s - go_time_s >= ARM_DELAY_S) arm = 1'b1;
            if (arm && !late_after) ready = 1'b1;
        end
        release_edge = 2.0;
        if (go && !start && ready && !late_before && late_after) begin
            start        = 1'b1;
            release_edge = late_edge;
        end

        // ring N rests until released, and is then the rest of the step into its cycle
        if (release_edge <= 1.0 && !enn) begin
            start_n = REST_PHASE - f_n * h * release_edge;
            end_n   = REST_PHASE + f_n * h * (1.0 - release_edge);
        end else if (!enn) begin
            start_n = REST_PHASE;
            end_n   = REST_PHASE;
        end
        freq_p_hz = en ? f_p : 0.0;
        freq_n_hz = (enn || start) ? f_n : 0.0;

        // tap-pair detectors
        gm_high = 0.0;
        for (k = 0; k < CELLS; k++) begin
            gm_high += xor_high(tap_level(start_p + tap_offset(k)),
                                edge_time(start_p + tap_offset(k), end_p + tap_offset(k)),
                                tap_level(start_n + tap_offset(k)),
                                edge_time(start_n + tap_offset(k), end_n + tap_offset(k)));
            tapp[k] = tap_level(end_p + tap_offset(k));
            tapn[k] = tap_level(end_n + tap_offset(k));
        end

        // G_M cells, -I_tail/2 into tankp while the XOR is high and +I_tail/2 while it is low
        gm_on = start && go;
        i_gm  = gm_on ? tail_current(code) / 2.0 * (CELLS - 2.0 * gm_high) : 0.0;
        history_head = (history_head + 1) % HISTORY;
        current_history[history_head] = i_gm;
        i_gm = delayed_current();

        // PLL detector, replica tap 0 against REF
        if (ref_edge_ns > step_start_ns) begin
            ref_start = ref_before;
            ref_edge  = (ref_edge_ns - step_start_ns) / (STEP_S * 1.0e9);
        end else begin
            ref_start = ref_level;
            ref_edge  = 2.0;
        end
        pd_high = xor_high(tap_level(start_r), edge_time(start_r, end_r), ref_start, ref_edge);

        // loop filter, reset to mid-supply while EN is low
        if (en) begin
            vfinal = VDD * pd_high;
            vb     = vfinal + (vb - vfinal) * $exp(-h / TAU_VB_S);
            vbs    = vb + (vbs - vb) * $exp(-h / TAU_VBS_S);
            vfine  = vbs + (vfine - vbs) * $exp(-h / TAU_BRANCH_S);
        end else begin
            vb    = VDD / 2.0;
            vbs   = VDD / 2.0;
            vfine = VDD / 2.0;
        end

        // tank
        // The conductances are taken implicitly and the G_M current explicitly from the new phases,
        // which keeps the gyrator's energy from drifting with the step.
        g_p = 1.0 / (R_IN_OHM + R_SOURCE_OHM);
        g_n = g_p;
        g_b = G_FIXED_S + code_loss(code[6:3]);
        i_p = g_p * vinp + i_gm;
        i_n = g_n * vinn - i_gm;
        if (test && en) begin
            g_p += 1.0 / R_TEST_OHM;
            g_n += 1.0 / R_TEST_OHM;
            i_p += vtest / R_TEST_OHM;
            i_n += V_R / R_TEST_OHM;
        end
        if (gm_on) begin
            i_cm = -G_CMFB_S * ((vp + vn) / 2.0 - V_R);
            if (i_cm > I_CMFB_MAX_A)  i_cm = I_CMFB_MAX_A;
            if (i_cm < -I_CMFB_MAX_A) i_cm = -I_CMFB_MAX_A;
            i_p += i_cm;
            i_n += i_cm;
        end
        c_between = (tank_capacitance(code[6:3]) - C_NODE_F / 2.0) / h;
        c_self    = C_NODE_F / h + c_between;
        a11 = c_self + g_p + g_b;
        a22 = c_self + g_n + g_b;
        a12 = -c_between - g_b;
        b1  = c_self * vp - c_between * vn + i_p;
        b2  = c_self * vn - c_between * vp + i_n;
        det = a11 * a22 - a12 * a12;
        vp  = (b1 * a22 - a12 * b2) / det;
        vn  = (a11 * b2 - a12 * b1) / det;
        voutp = vp;
        voutn = vn;

        // whole cycles carry nothing, so they are dropped to keep long records exact
        phase_p = end_p - $floor(end_p);
        phase_n = end_n - $floor(end_n);
        phase_r = end_r - $floor(end_r);
        go_last = go;
        en_last = en;
    endtask

    // MAIN LOOP
    initial begin
        if (TAU_LOOP_S < 0.0 || TAU_LOOP_S / STEP_S > HISTORY - 2)
            $fatal(1, "TAU_LOOP_S of %g s is outside the delay line", TAU_LOOP_S);
        phase_p      = REST_PHASE;
        phase_n      = REST_PHASE;
        phase_r      = REST_PHASE;
        vb           = VDD / 2.0;
        vbs          = VDD / 2.0;
        vfine        = VDD / 2.0;
        bias         = 0.0;
        vp           = 0.0;
        vn           = 0.0;
        now_s        = 0.0;
        en_time_s    = 0.0;
        go_time_s    = 0.0;
        start        = 1'b0;
        arm          = 1'b1;
        ready        = 1'b1;
        go_last      = 1'b0;
        en_last      = 1'b0;
        history_head = 0;
        for (int i = 0; i < HISTORY; i++) current_history[i] = 0.0;
        tapp      = '0;
        tapn      = '0;
        voutp     = 0.0;
        voutn     = 0.0;
        freq_p_hz = 0.0;
        freq_n_hz = 0.0;
        first_step = 1'b1;

        forever begin
            #(STEP_S * 1.0e9);
            // The tank starts on the input common mode, which the bench has set by now.
            if (first_step) begin
                vp = vinp;
                vn = vinn;
                first_step = 1'b0;
            end
            advance();
        end
    end

endmodule
