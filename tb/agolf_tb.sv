// Self-checking testbench of the test controller, with the filter model tuned by its code.
`timescale 1ns/1ps
`include "agolf_model_corners.svh"

module agolf_tb;

    // TESTER TIMING
    localparam real HALF    = 50.0;     // 10 MHz SCLK
    localparam real GAP     = 300.0;    // idle between frames
    localparam real GLITCH  = 3.0;      // width of a glitch pulse
    localparam real TONE_HZ = 1.0e6;
    localparam real TONE_V  = 0.05;     // peak, differential, well inside the linear range
    localparam real PI      = 3.141592653589793;

    localparam logic [4:0] RESET_CODE = 5'd14;

    logic       rstn;
    logic       sclk = 1'b0;
    logic       sdi  = 1'b0;
    logic       sen  = 1'b0;
    logic [4:0] code;
    logic       test_en;
    logic [2:0] atb_en;
    real        vin = 0.0;
    real        vout;

    agolf_ctrl dut (
        .rstn(rstn), .sclk(sclk), .sdi(sdi), .sen(sen),
        .code(code), .test_en(test_en), .atb_en(atb_en)
    );

    agolf_model filter (.vin(vin), .code(code), .vout(vout));

    // CHECK COUNTING
    int checks   = 0;
    int failures = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %t: %s", $realtime, what);
        end
    endtask

    // EXPECTED STATE
    logic [4:0] want_code;
    logic       want_test_en;
    logic [2:0] want_atb_en;

    function automatic logic [2:0] bus_select(input logic enable, input logic [1:0] select);
        if (!enable)
            return 3'b000;
        case (select)
            2'd1:    return 3'b001;
            2'd2:    return 3'b010;
            2'd3:    return 3'b100;
            default: return 3'b000;
        endcase
    endfunction

    function automatic logic [7:0] word(input logic enable, input logic [1:0] select, input logic [4:0] value);
        return {enable, select, value};
    endfunction

    task automatic expect_word(input logic [7:0] w);
        want_code    = w[4:0];
        want_test_en = w[7];
        want_atb_en  = bus_select(w[7], w[6:5]);
    endtask

    task automatic expect_reset();
        want_code    = RESET_CODE;
        want_test_en = 1'b0;
        want_atb_en  = 3'b000;
    endtask

    task automatic check_state(input string label);
        check(code === want_code,
              $sformatf("%s: CODE expected %0d, got %0d", label, want_code, code));
        check(test_en === want_test_en,
              $sformatf("%s: TEST_EN expected %b, got %b", label, want_test_en, test_en));
        check(atb_en === want_atb_en,
              $sformatf("%s: ATB_EN expected %b, got %b", label, want_atb_en, atb_en));
    endtask

    // BUS GATING, CHECKED ON EVERY OUTPUT CHANGE
    // The check waits 1 ps so that both outputs of one commit have settled.
    always @(test_en or atb_en) begin
        #0.001;
        if (test_en === 1'b1)
            check($onehot0(atb_en) && !$isunknown(atb_en),
                  $sformatf("bus gating: ATB_EN expected one-hot or 000 with TEST_EN 1, got %b", atb_en));
        else
            check(atb_en === 3'b000,
                  $sformatf("bus gating: ATB_EN expected 000 with TEST_EN %b, got %b", test_en, atb_en));
    end

    // SERIAL PORT
    // SDI changes at SCLK's fall, half a period ahead of the rising edge that takes it.
    task automatic sen_rise();
        sen = 1'b1;
    endtask

    task automatic send_bit(input logic b);
        sdi = b;
        #HALF sclk = 1'b1;
        #HALF sclk = 1'b0;
    endtask

    task automatic send_bits(input logic [7:0] w, input int first, input int last);
        for (int i = first; i >= last; i--)
            send_bit(w[i]);
    endtask

    task automatic sen_fall();
        sen = 1'b0;
        sdi = 1'b0;
    endtask

    // A frame of length bits, MSB first, SEN up half a period before the first
    // rising edge and down half a period after the last. An extra SCLK pulse
    // goes in after bit sclk_glitch_at, and SEN drops briefly after bit
    // sen_glitch_at (both counted from 1, 0 for none).
    task automatic frame(input logic [31:0] bits, input int length,
                         input int sclk_glitch_at = 0, input int sen_glitch_at = 0);
        sen_rise();
        if (length == 0)
            #(2 * HALF);
        for (int i = length - 1; i >= 0; i--) begin
            sdi = bits[i];
            #HALF sclk = 1'b1;
            #HALF sclk = 1'b0;
            if (length - i == sclk_glitch_at) begin
                #(HALF / 2) sclk = 1'b1;
                #GLITCH     sclk = 1'b0;
                #(HALF / 2 - GLITCH);
            end
            if (length - i == sen_glitch_at) begin
                #(HALF / 2) sen = 1'b0;
                #GLITCH     sen = 1'b1;
                #(HALF / 2 - GLITCH);
            end
        end
        sen_fall();
        #GAP;
    endtask

    task automatic write(input logic [7:0] w);
        frame({24'd0, w}, 8);
    endtask

    // MODEL TONE
    always #1 vin = TONE_V * $sin(2.0 * PI * TONE_HZ * $realtime * 1.0e-9);

    // Amplitude at 1 MHz over whole periods, after the filter has settled.
    task automatic tone_gain(output real gain);
        real sum_sin, sum_cos, phase;
        int samples;
        sum_sin = 0.0;
        sum_cos = 0.0;
        samples = 10000;
        #10000;
        for (int n = 0; n < samples; n++) begin
            #1;
            phase   = 2.0 * PI * TONE_HZ * $realtime * 1.0e-9;
            sum_sin += vout * $sin(phase);
            sum_cos += vout * $cos(phase);
        end
        gain = 2.0 * $sqrt(sum_sin * sum_sin + sum_cos * sum_cos) / samples / TONE_V;
    endtask

    // SEQUENCE
    real gain_fast, gain_nominal, gain_slow;

    initial begin
        $timeformat(-9, 3, " ns", 0);

        // power-up reset, RSTN from X to 0
        #20 rstn = 1'b0;
        #20 expect_reset();
        check_state("power-up reset");
        #40 rstn = 1'b1;
        #GAP check_state("after reset release");

        // first frame after reset
        write(word(1'b1, 2'd1, 5'd3));
        expect_word(word(1'b1, 2'd1, 5'd3));
        check_state("first frame after reset");

        // lengths other than 8 change nothing
        frame(32'h0, 0);
        check_state("frame of 0 bits");
        frame(32'h1, 1);
        check_state("frame of 1 bit");
        frame(32'h5b, 7);
        check_state("frame of 7 bits");
        frame(32'h0d6, 9);
        check_state("frame of 9 bits");
        frame(32'h3_c5a, 16);
        check_state("frame of 16 bits");
        frame(32'h12_c5b4, 24);
        check_state("frame of 24 bits");

        write(word(1'b0, 2'd0, 5'd21));
        expect_word(word(1'b0, 2'd0, 5'd21));
        check_state("frame of 8 bits");

        // glitches
        frame({24'd0, word(1'b1, 2'd3, 5'd9)}, 8, 3, 0);
        check_state("SCLK glitch after bit 3");
        frame({24'd0, word(1'b1, 2'd3, 5'd9)}, 8, 7, 0);
        check_state("SCLK glitch after bit 7");
        frame({24'd0, word(1'b1, 2'd2, 5'd9)}, 8, 0, 4);
        check_state("SEN low glitch after bit 4");
        frame({24'd0, word(1'b1, 2'd2, 5'd9)}, 8, 0, 1);
        check_state("SEN low glitch after bit 1");

        // SEN alone frames a word: a glitch after bit 8 of 9 ends a frame of exactly 8
        frame({23'd0, word(1'b1, 2'd1, 5'd5), 1'b1}, 9, 0, 8);
        expect_word(word(1'b1, 2'd1, 5'd5));
        check_state("9-bit frame, SEN low glitch after bit 8");

        sen = 1'b1;
        #GLITCH sen = 1'b0;
        #GAP check_state("SEN high glitch while idle");
        write(word(1'b0, 2'd0, 5'd7));
        expect_word(word(1'b0, 2'd0, 5'd7));
        check_state("good frame after SEN high glitch");

        sclk = 1'b1;
        #GLITCH sclk = 1'b0;
        #GAP check_state("SCLK glitch while idle");
        write(word(1'b0, 2'd0, 5'd8));
        expect_word(word(1'b0, 2'd0, 5'd8));
        check_state("good frame after SCLK glitch while idle");

        // back to back, SCLK stopped between the frames
        sen_rise();
        send_bits(word(1'b0, 2'd0, 5'd15), 7, 0);
        sen_fall();
        #(HALF / 5);
        expect_word(word(1'b0, 2'd0, 5'd15));
        check_state("back-to-back, first frame (15)");
        sen_rise();
        send_bits(word(1'b0, 2'd0, 5'd16), 7, 0);
        sen_fall();
        #GAP expect_word(word(1'b0, 2'd0, 5'd16));
        check_state("back-to-back 15 then 16");

        // empty frame, then a good one
        frame(32'h0, 0);
        check_state("empty frame");
        write(word(1'b1, 2'd2, 5'd30));
        expect_word(word(1'b1, 2'd2, 5'd30));
        check_state("good frame after an empty frame");

        // two empty frames, then a good one
        frame(32'h0, 0);
        frame(32'h0, 0);
        write(word(1'b0, 2'd3, 5'd1));
        expect_word(word(1'b0, 2'd3, 5'd1));
        check_state("good frame after two empty frames");

        // 16 bits, then a good one
        frame(32'h9_f3c2, 16);
        check_state("frame of 16 bits before a good one");
        write(word(1'b1, 2'd3, 5'd17));
        expect_word(word(1'b1, 2'd3, 5'd17));
        check_state("good frame after 16 bits");

        // RSTN mid-frame: outputs reset at once, the rest of the frame commits nothing
        sen_rise();
        send_bits(word(1'b1, 2'd1, 5'd2), 7, 4);
        #(HALF / 2) rstn = 1'b0;
        #5 expect_reset();
        check_state("RSTN asserted mid-frame");
        #10 rstn = 1'b1;
        send_bits(word(1'b1, 2'd1, 5'd2), 3, 0);
        sen_fall();
        #GAP check_state("rest of the frame after RSTN");
        write(word(1'b1, 2'd1, 5'd2));
        expect_word(word(1'b1, 2'd1, 5'd2));
        check_state("good frame after RSTN mid-frame");

        // RSTN from 1 while idle
        rstn = 1'b0;
        #5 expect_reset();
        check_state("RSTN while idle");
        #20 rstn = 1'b1;
        #GAP check_state("after second reset release");

        // test bus: every ATB_SEL with TEST_EN 0 and 1
        for (int enable = 0; enable < 2; enable++)
            for (int select = 0; select < 4; select++) begin
                write(word(enable[0], select[1:0], 5'd14));
                expect_word(word(enable[0], select[1:0], 5'd14));
                check_state($sformatf("TEST_EN %0d, ATB_SEL %0d", enable, select));
            end

        // model: the 1 MHz gain falls as the code adds capacitance
        write(word(1'b0, 2'd0, 5'd0));
        tone_gain(gain_fast);
        write(word(1'b0, 2'd0, 5'd31));
        tone_gain(gain_slow);
        write(word(1'b0, 2'd0, 5'd14));
        tone_gain(gain_nominal);
        $display("model gain at 1 MHz: code 0 %.3f dB, code 14 %.3f dB, code 31 %.3f dB",
                 20.0 * $log10(gain_fast), 20.0 * $log10(gain_nominal), 20.0 * $log10(gain_slow));
        check(gain_slow > 0.0 && gain_fast < 1.0e3,
              $sformatf("model: 1 MHz gain expected finite and above 0, got %g and %g", gain_slow, gain_fast));
        check(gain_fast > gain_slow,
              $sformatf("model: 1 MHz gain at code 0 (%g) expected above that at code 31 (%g)", gain_fast, gain_slow));
        check(gain_nominal < gain_fast && gain_nominal > gain_slow,
              $sformatf("model: 1 MHz gain at code 14 (%g) expected between codes 0 (%g) and 31 (%g)",
                        gain_nominal, gain_fast, gain_slow));

        // model: the controller's code was unknown before the first reset, and never since
        check(filter.code_errors == 1,
              $sformatf("model: unknown code expected flagged once before reset, flagged %0d times", filter.code_errors));
        check(filter.nonconverged == 0,
              $sformatf("model: %0d steps did not converge in normal operation", filter.nonconverged));

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // A hung sequence prints no counts, so the bench fails on it.
    initial begin
        #2ms;
        $fatal(1, "watchdog: sequence not finished after 2 ms");
    end

endmodule

// The filter model alone: its own error reports, its clamp, and the committed
// parameters of each corner.
module agolf_model_tb;

    localparam real PI = 3.141592653589793;

    int checks   = 0;
    int failures = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %t: %s", $realtime, what);
        end
    endtask

    // MODEL ALONE
    // An unknown code, a step that cannot converge (one chord pass a step) and
    // an input far beyond the rails.
    real        corner_vin = 0.0;
    logic [4:0] probe_code = 5'bxxxxx;
    real        probe_vin  = 1.2;
    real        probe_vout;
    real        stiff_vout;
    bit         probe_done = 1'b0;

    agolf_model probe (.vin(probe_vin), .code(probe_code), .vout(probe_vout));
    agolf_model #(.ITERATIONS(1)) stiff (.vin(corner_vin), .code(5'd14), .vout(stiff_vout));

    initial begin
        real high, low;
        #100;
        check(probe.code_errors == 1 && probe_vout == 0.0,
              $sformatf("model: code X expected flagged once with the output held, got %0d flags and %g V",
                        probe.code_errors, probe_vout));
        probe_code = 5'bzzzzz;
        #100;
        check(probe.code_errors == 2 && probe_vout == 0.0,
              $sformatf("model: code Z expected flagged with the output held, got %0d flags and %g V",
                        probe.code_errors, probe_vout));
        probe_code = 5'b01x10;
        #100;
        check(probe.code_errors == 3 && probe_vout == 0.0,
              $sformatf("model: one unknown bit expected flagged with the output held, got %0d flags and %g V",
                        probe.code_errors, probe_vout));

        // 1.2 V differential in, so each side must stop at a rail
        probe_code = 5'd14;
        high = -1.0e9;
        low  = 1.0e9;
        repeat (20000) begin
            #1;
            if (0.30 + probe_vout / 2.0 > high) high = 0.30 + probe_vout / 2.0;
            if (0.30 - probe_vout / 2.0 < low)  low  = 0.30 - probe_vout / 2.0;
        end
        $display("model: 1.2 V in, sides between %.4f and %.4f V", low, high);
        check(high <= 1.2 && low >= 0.0,
              $sformatf("model: 1.2 V in, sides expected within 0 and 1.2 V, got %g to %g V", low, high));
        check(probe_vout == 0.6 || probe_vout == -0.6,
              $sformatf("model: 1.2 V in, output expected at its clamp of 0.6 V, got %g V", probe_vout));
        check(probe.code_errors == 3,
              $sformatf("model: a known code flagged as unknown (%0d flags)", probe.code_errors));

        check(stiff.nonconverged > 0 && stiff.nonconverged_bursts >= 1
              && stiff.nonconverged_bursts <= stiff.nonconverged,
              $sformatf("model: one pass a step expected reported as not converged, got %0d steps in %0d warnings",
                        stiff.nonconverged, stiff.nonconverged_bursts));
        probe_done = 1'b1;
    end

    // CORNER PARAMETERS
    // The committed parameters of each corner at code 14: the 100 kHz gain and
    // a response that falls through 1 and 3 MHz.
    localparam int  CORNERS = 4;
    localparam real CORNER_V = 0.02;     // peak of each of three tones
    real corner_vout [0:CORNERS-1];
    bit  corners_done = 1'b0;
    string corner_name [0:CORNERS-1] = '{"tt", "ss_hot", "ss_cold", "ff_cold"};
    real tone_hz [0:2] = '{100.0e3, 1.0e6, 3.0e6};

    agolf_model #(`AGOLF_MODEL_TT)      corner_tt      (.vin(corner_vin), .code(5'd14), .vout(corner_vout[0]));
    agolf_model #(`AGOLF_MODEL_SS_HOT)  corner_ss_hot  (.vin(corner_vin), .code(5'd14), .vout(corner_vout[1]));
    agolf_model #(`AGOLF_MODEL_SS_COLD) corner_ss_cold (.vin(corner_vin), .code(5'd14), .vout(corner_vout[2]));
    agolf_model #(`AGOLF_MODEL_FF_COLD) corner_ff_cold (.vin(corner_vin), .code(5'd14), .vout(corner_vout[3]));

    always #1 corner_vin = CORNER_V * ($sin(2.0 * PI * tone_hz[0] * $realtime * 1.0e-9)
                                     + $sin(2.0 * PI * tone_hz[1] * $realtime * 1.0e-9)
                                     + $sin(2.0 * PI * tone_hz[2] * $realtime * 1.0e-9));

    initial begin
        real sum_sin [0:CORNERS-1][0:2];
        real sum_cos [0:CORNERS-1][0:2];
        real gain_db [0:2];
        real phase;
        int  samples, unconverged;
        samples = 10000;
        for (int c = 0; c < CORNERS; c++)
            for (int k = 0; k < 3; k++) begin
                sum_sin[c][k] = 0.0;
                sum_cos[c][k] = 0.0;
            end

        // one period of 100 kHz after 10 us, whole periods of every tone
        #10000;
        for (int n = 0; n < samples; n++) begin
            #1;
            for (int k = 0; k < 3; k++) begin
                phase = 2.0 * PI * tone_hz[k] * $realtime * 1.0e-9;
                for (int c = 0; c < CORNERS; c++) begin
                    sum_sin[c][k] += corner_vout[c] * $sin(phase);
                    sum_cos[c][k] += corner_vout[c] * $cos(phase);
                end
            end
        end

        for (int c = 0; c < CORNERS; c++) begin
            for (int k = 0; k < 3; k++)
                gain_db[k] = 20.0 * $log10(2.0 * $sqrt(sum_sin[c][k] ** 2 + sum_cos[c][k] ** 2) / samples / CORNER_V);
            case (c)
                0: unconverged = corner_tt.nonconverged;
                1: unconverged = corner_ss_hot.nonconverged;
                2: unconverged = corner_ss_cold.nonconverged;
                default: unconverged = corner_ff_cold.nonconverged;
            endcase
            $display("model at %s, code 14: %.3f dB at 100 kHz, %.3f dB at 1 MHz, %.3f dB at 3 MHz",
                     corner_name[c], gain_db[0], gain_db[1], gain_db[2]);
            check(gain_db[0] > 5.5 && gain_db[0] < 6.5,
                  $sformatf("model at %s: 100 kHz gain expected 5.5 to 6.5 dB, got %.3f dB", corner_name[c], gain_db[0]));
            check(gain_db[1] < gain_db[0] && gain_db[2] < gain_db[1],
                  $sformatf("model at %s: response expected falling, got %.3f, %.3f and %.3f dB",
                            corner_name[c], gain_db[0], gain_db[1], gain_db[2]));
            check(unconverged == 0,
                  $sformatf("model at %s: %0d steps did not converge", corner_name[c], unconverged));
        end
        corners_done = 1'b1;
    end

    initial begin
        $timeformat(-9, 3, " ns", 0);
        wait (probe_done && corners_done);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #1ms;
        $fatal(1, "watchdog: model checks not finished after 1 ms");
    end

endmodule
