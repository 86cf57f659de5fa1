// Self-checking testbench of the test controller, with the filter model tuned by its code.
`timescale 1ns/1ps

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
