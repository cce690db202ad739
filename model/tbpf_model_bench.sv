// Stimulus and record around the real-number model, set up by plusargs.
`timescale 1ns/1ps

module tbpf_model_bench;

    // RUN SETTINGS
    string record_file = "model.txt";
    real   stop_us     = 10.0;
    real   sample_ns   = 2.5;
    real   record_from_us = 0.0;
    real   enable_us   = 0.1;
    real   incm        = 0.6;
    int    code_value  = 19;
    real   kick_v      = 0.0;                  // differential source step
    real   kick_us     = 3.2;
    real   kick_ns     = 200.0;
    real   tone_v      = 0.0;                  // differential source peak
    real   tone_mhz    = 1.0;
    real   tone_us     = 0.0;

    // MACRO PINS
    real        vinp, vinn, vtest, voutp, voutn, freq_p_hz, freq_n_hz;
    logic       refclk, en, test;
    logic [6:0] code;
    logic [4:0] tapp, tapn;

    tbpf_model #(
`include "tbpf_model_params.svh"
    ) dut (
        .vinp      (vinp),
        .vinn      (vinn),
        .vtest     (vtest),
        .refclk    (refclk),
        .en        (en),
        .test      (test),
        .code      (code),
        .voutp     (voutp),
        .voutn     (voutn),
        .tapp      (tapp),
        .tapn      (tapn),
        .freq_p_hz (freq_p_hz),
        .freq_n_hz (freq_n_hz)
    );

    // REFERENCE, 16 MHz
    initial begin
        refclk = 1'b0;
        forever #31.25 refclk = ~refclk;
    end

    // SOURCE
    // $realtime is copied first, because Verilator reads it as an integer inside a wider expression.
    real now_ns, sample_at_ns;

    // Inputs change half a step after the model's step, so no simulator can order them differently.
    function automatic real differential(input real t_us);
        real value;
        value = 0.0;
        if (t_us >= kick_us && t_us < kick_us + kick_ns * 1.0e-3) value += kick_v;
        if (t_us >= tone_us) value += tone_v * $sin(2.0 * 3.141592653589793 * tone_mhz * (t_us - tone_us));
        return value;
    endfunction

    initial begin
        void'($value$plusargs("record=%s", record_file));
        void'($value$plusargs("stop_us=%f", stop_us));
        void'($value$plusargs("sample_ns=%f", sample_ns));
        void'($value$plusargs("record_from_us=%f", record_from_us));
        void'($value$plusargs("enable_us=%f", enable_us));
        void'($value$plusargs("incm=%f", incm));
        void'($value$plusargs("code=%d", code_value));
        void'($value$plusargs("kick_v=%f", kick_v));
        void'($value$plusargs("kick_us=%f", kick_us));
        void'($value$plusargs("kick_ns=%f", kick_ns));
        void'($value$plusargs("tone_v=%f", tone_v));
        void'($value$plusargs("tone_mhz=%f", tone_mhz));
        void'($value$plusargs("tone_us=%f", tone_us));

        en    = 1'b0;
        test  = 1'b0;
        vtest = 0.5;
        code  = code_value[6:0];
        vinp  = incm;
        vinn  = incm;
        #0.5;
        forever begin
            now_ns = $realtime;
            if (now_ns >= enable_us * 1.0e3) en = 1'b1;
            vinp = incm + differential(now_ns * 1.0e-3) / 2.0;
            vinn = incm - differential(now_ns * 1.0e-3) / 2.0;
            #1.0;
        end
    end

    // RECORD
    integer file;

    initial begin
        #0.25;
        file = $fopen(record_file, "w");
        if (file == 0) begin
            $display("error: cannot open %s", record_file);
            $finish;
        end
        $fdisplay(file, "time voutp voutn");
        forever begin
            sample_at_ns = $realtime;
            if (sample_at_ns >= record_from_us * 1.0e3)
                $fdisplay(file, "%.6e %.9e %.9e", sample_at_ns * 1.0e-9, voutp, voutn);
            if (sample_at_ns >= stop_us * 1.0e3) begin
                $fclose(file);
                $finish;
            end
            #(sample_ns);
        end
    end

endmodule
