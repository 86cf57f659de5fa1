// Self-checking testbench of the I/Q pair's controller (CHANNELS = 2), with a filter model on each channel and the test bus.
`timescale 1ns/1ps

module agolf_iq_tb;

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
    logic [5:0] atb_en;     // I's 2..0, Q's 5..3
    real        vin_i = 0.0;
    real        vin_q = 0.0;
    real        vout_i;
    real        vout_q;

    agolf_ctrl #(.CHANNELS(2)) dut (
        .rstn(rstn), .sclk(sclk), .sdi(sdi), .sen(sen),
        .code(code), .test_en(test_en), .atb_en(atb_en)
    );

    agolf_model channel_i (.vin(vin_i), .code(code), .vout(vout_i));
    agolf_model channel_q (.vin(vin_q), .code(code), .vout(vout_q));

    // TEST BUS
    // Enables 0 and 3 put I's and Q's OUTP/OUTN on the bus. The model has no
    // common-mode nodes, so the CMS selects drive the bus without a voltage
    // here. Two sources enabled at once would add on the bus.
    real bus;
    logic bus_driven;

    always @* begin
        bus_driven = |atb_en;
        bus = (atb_en[0] === 1'b1 ? vout_i : 0.0) + (atb_en[3] === 1'b1 ? vout_q : 0.0);
    end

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
    logic [5:0] want_atb_en;

    function automatic logic [5:0] bus_select(input logic enable, input logic channel, input logic [1:0] select);
        logic [2:0] onehot;
        if (!enable)
            return 6'b000000;
        case (select)
            2'd1:    onehot = 3'b001;
            2'd2:    onehot = 3'b010;
            2'd3:    onehot = 3'b100;
            default: onehot = 3'b000;
        endcase
        return channel ? {onehot, 3'b000} : {3'b000, onehot};
    endfunction

    function automatic logic [8:0] word(input logic enable, input logic channel,
                                        input logic [1:0] select, input logic [4:0] value);
        return {enable, channel, select, value};
    endfunction

    task automatic expect_word(input logic [8:0] w);
        want_code    = w[4:0];
        want_test_en = w[8];
        want_atb_en  = bus_select(w[8], w[7], w[6:5]);
    endtask

    task automatic expect_reset();
        want_code    = RESET_CODE;
        want_test_en = 1'b0;
        want_atb_en  = 6'b000000;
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
                  $sformatf("bus gating: ATB_EN expected one-hot or 000000 with TEST_EN 1, got %b", atb_en));
        else
            check(atb_en === 6'b000000 && bus_driven === 1'b0,
                  $sformatf("bus gating: nothing expected on the bus with TEST_EN %b, ATB_EN %b", test_en, atb_en));
    end

    // SERIAL PORT
    // SDI changes at SCLK's fall, half a period ahead of the rising edge that takes it.
    task automatic sen_rise();
        sen = 1'b1;
    endtask

    task automatic send_bits(input logic [8:0] w, input int first, input int last);
        for (int i = first; i >= last; i--) begin
            sdi = w[i];
            #HALF sclk = 1'b1;
            #HALF sclk = 1'b0;
        end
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

    task automatic write(input logic [8:0] w);
        frame({23'd0, w}, 9);
    endtask

    // MODEL TONES
    // I takes the sine and Q the cosine, as from the mixers, so that the bus
    // tells the two channels apart by phase.
    always #1 begin
        vin_i = TONE_V * $sin(2.0 * PI * TONE_HZ * $realtime * 1.0e-9);
        vin_q = TONE_V * $cos(2.0 * PI * TONE_HZ * $realtime * 1.0e-9);
    end

    // Phasors at 1 MHz of I's output, Q's output and the bus, over whole
    // periods after the filters have settled, in units of the input tone.
    // Samples fall halfway between the model's steps, so that the bus has
    // followed each new output before it is read.
    real i_re, i_im, q_re, q_im, bus_re, bus_im;

    task automatic measure_tones();
        real phase, c, s;
        int samples;
        samples = 10000;
        i_re = 0.0;
        i_im = 0.0;
        q_re = 0.0;
        q_im = 0.0;
        bus_re = 0.0;
        bus_im = 0.0;
        #10000.5;
        for (int n = 0; n < samples; n++) begin
            #1;
            phase = 2.0 * PI * TONE_HZ * $realtime * 1.0e-9;
            c = 2.0 * $cos(phase) / samples / TONE_V;
            s = 2.0 * $sin(phase) / samples / TONE_V;
            i_re   += vout_i * s;
            i_im   += vout_i * c;
            q_re   += vout_q * s;
            q_im   += vout_q * c;
            bus_re += bus * s;
            bus_im += bus * c;
        end
    endtask

    function automatic real magnitude(input real re, input real im);
        return $sqrt(re * re + im * im);
    endfunction

    function automatic real decibels_apart(input real a, input real b);
        real difference;
        difference = 20.0 * $log10(a / b);
        return difference < 0.0 ? -difference : difference;
    endfunction

    // SEQUENCE
    real gain_i_fast, gain_q_fast, gain_i_slow, gain_q_slow;
    real bus_off_i, bus_off_q, q_off_i;

    initial begin
        $timeformat(-9, 3, " ns", 0);

        // power-up reset, RSTN from X to 0
        #20 rstn = 1'b0;
        #20 expect_reset();
        check_state("power-up reset");
        #40 rstn = 1'b1;
        #GAP check_state("after reset release");

        // first frame after reset
        write(word(1'b1, 1'b1, 2'd1, 5'd3));
        expect_word(word(1'b1, 1'b1, 2'd1, 5'd3));
        check_state("first frame after reset");

        // lengths other than 9 change nothing
        frame(32'h0, 0);
        check_state("frame of 0 bits");
        frame(32'h1, 1);
        check_state("frame of 1 bit");
        frame(32'hb5, 8);
        check_state("frame of 8 bits");
        frame(32'h2_b5, 10);
        check_state("frame of 10 bits");
        frame(32'h1_62_a9, 18);
        check_state("frame of 18 bits");
        frame(32'h1_5a_c3_65, 25);
        check_state("frame of 25 bits");

        write(word(1'b0, 1'b1, 2'd2, 5'd21));
        expect_word(word(1'b0, 1'b1, 2'd2, 5'd21));
        check_state("frame of 9 bits");

        // glitches
        frame({23'd0, word(1'b1, 1'b1, 2'd3, 5'd9)}, 9, 3, 0);
        check_state("SCLK glitch after bit 3");
        frame({23'd0, word(1'b1, 1'b1, 2'd3, 5'd9)}, 9, 8, 0);
        check_state("SCLK glitch after bit 8");
        frame({23'd0, word(1'b1, 1'b0, 2'd2, 5'd9)}, 9, 0, 4);
        check_state("SEN low glitch after bit 4");
        frame({23'd0, word(1'b1, 1'b0, 2'd2, 5'd9)}, 9, 0, 1);
        check_state("SEN low glitch after bit 1");

        // SEN alone frames a word: a glitch after bit 9 of 10 ends a frame of exactly 9
        frame({22'd0, word(1'b1, 1'b1, 2'd1, 5'd5), 1'b1}, 10, 0, 9);
        expect_word(word(1'b1, 1'b1, 2'd1, 5'd5));
        check_state("10-bit frame, SEN low glitch after bit 9");

        sen = 1'b1;
        #GLITCH sen = 1'b0;
        #GAP check_state("SEN high glitch while idle");
        write(word(1'b0, 1'b0, 2'd0, 5'd7));
        expect_word(word(1'b0, 1'b0, 2'd0, 5'd7));
        check_state("good frame after SEN high glitch");

        sclk = 1'b1;
        #GLITCH sclk = 1'b0;
        #GAP check_state("SCLK glitch while idle");
        write(word(1'b0, 1'b0, 2'd0, 5'd8));
        expect_word(word(1'b0, 1'b0, 2'd0, 5'd8));
        check_state("good frame after SCLK glitch while idle");

        // back to back, SCLK stopped between the frames
        sen_rise();
        send_bits(word(1'b0, 1'b0, 2'd0, 5'd15), 8, 0);
        sen_fall();
        #(HALF / 5);
        expect_word(word(1'b0, 1'b0, 2'd0, 5'd15));
        check_state("back-to-back, first frame (15)");
        sen_rise();
        send_bits(word(1'b0, 1'b0, 2'd0, 5'd16), 8, 0);
        sen_fall();
        #GAP expect_word(word(1'b0, 1'b0, 2'd0, 5'd16));
        check_state("back-to-back 15 then 16");

        // empty frame, then a good one
        frame(32'h0, 0);
        check_state("empty frame");
        write(word(1'b1, 1'b1, 2'd2, 5'd30));
        expect_word(word(1'b1, 1'b1, 2'd2, 5'd30));
        check_state("good frame after an empty frame");

        // two empty frames, then a good one
        frame(32'h0, 0);
        frame(32'h0, 0);
        write(word(1'b0, 1'b1, 2'd3, 5'd1));
        expect_word(word(1'b0, 1'b1, 2'd3, 5'd1));
        check_state("good frame after two empty frames");

        // 18 bits, then a good one
        frame(32'h3_93_c2, 18);
        check_state("frame of 18 bits before a good one");
        write(word(1'b1, 1'b0, 2'd3, 5'd17));
        expect_word(word(1'b1, 1'b0, 2'd3, 5'd17));
        check_state("good frame after 18 bits");

        // RSTN mid-frame: outputs reset at once, the rest of the frame commits nothing
        sen_rise();
        send_bits(word(1'b1, 1'b1, 2'd1, 5'd2), 8, 4);
        #(HALF / 2) rstn = 1'b0;
        #5 expect_reset();
        check_state("RSTN asserted mid-frame");
        #10 rstn = 1'b1;
        send_bits(word(1'b1, 1'b1, 2'd1, 5'd2), 3, 0);
        sen_fall();
        #GAP check_state("rest of the frame after RSTN");
        write(word(1'b1, 1'b1, 2'd1, 5'd2));
        expect_word(word(1'b1, 1'b1, 2'd1, 5'd2));
        check_state("good frame after RSTN mid-frame");

        // RSTN from 1 while idle
        rstn = 1'b0;
        #5 expect_reset();
        check_state("RSTN while idle");
        #20 rstn = 1'b1;
        #GAP check_state("after second reset release");

        // test bus: every CH and ATB_SEL with TEST_EN 0 and 1
        for (int enable = 0; enable < 2; enable++)
            for (int channel = 0; channel < 2; channel++)
                for (int select = 0; select < 4; select++) begin
                    write(word(enable[0], channel[0], select[1:0], 5'd14));
                    expect_word(word(enable[0], channel[0], select[1:0], 5'd14));
                    check_state($sformatf("TEST_EN %0d, CH %0d, ATB_SEL %0d", enable, channel, select));
                end

        // models and bus: I's output on the bus at code 0, Q's at code 31
        write(word(1'b1, 1'b0, 2'd1, 5'd0));
        measure_tones();
        gain_i_fast = magnitude(i_re, i_im);
        gain_q_fast = magnitude(q_re, q_im);
        bus_off_i   = magnitude(bus_re - i_re, bus_im - i_im) / gain_i_fast;
        q_off_i     = magnitude(q_re - i_re, q_im - i_im) / gain_i_fast;
        $display("code 0, CH 0: 1 MHz gain I %.3f dB, Q %.3f dB; bus off I by %.4f, Q off I by %.4f",
                 20.0 * $log10(gain_i_fast), 20.0 * $log10(gain_q_fast), bus_off_i, q_off_i);
        check(bus_off_i < 0.01 && q_off_i > 0.5,
              $sformatf("bus with CH 0: I's tone expected (off by %g), Q's expected apart (off by %g)",
                        bus_off_i, q_off_i));

        write(word(1'b1, 1'b1, 2'd1, 5'd31));
        measure_tones();
        gain_i_slow = magnitude(i_re, i_im);
        gain_q_slow = magnitude(q_re, q_im);
        bus_off_q   = magnitude(bus_re - q_re, bus_im - q_im) / gain_q_slow;
        bus_off_i   = magnitude(bus_re - i_re, bus_im - i_im) / gain_q_slow;
        $display("code 31, CH 1: 1 MHz gain I %.3f dB, Q %.3f dB; bus off Q by %.4f, off I by %.4f",
                 20.0 * $log10(gain_i_slow), 20.0 * $log10(gain_q_slow), bus_off_q, bus_off_i);
        check(bus_off_q < 0.01 && bus_off_i > 0.5,
              $sformatf("bus with CH 1: Q's tone expected (off by %g), I's expected apart (off by %g)",
                        bus_off_q, bus_off_i));

        // both channels follow the code the same way
        check(gain_i_slow > 0.0 && gain_q_slow > 0.0 && gain_i_fast < 1.0e3 && gain_q_fast < 1.0e3,
              $sformatf("models: 1 MHz gains expected finite and above 0, got I %g and %g, Q %g and %g",
                        gain_i_fast, gain_i_slow, gain_q_fast, gain_q_slow));
        check(gain_i_fast > gain_i_slow,
              $sformatf("model I: 1 MHz gain at code 0 (%g) expected above that at code 31 (%g)",
                        gain_i_fast, gain_i_slow));
        check(gain_q_fast > gain_q_slow,
              $sformatf("model Q: 1 MHz gain at code 0 (%g) expected above that at code 31 (%g)",
                        gain_q_fast, gain_q_slow));
        check(decibels_apart(gain_q_fast, gain_i_fast) < 0.01 && decibels_apart(gain_q_slow, gain_i_slow) < 0.01,
              $sformatf("models: I and Q expected within 0.01 dB at one code, got %g and %g at code 0, %g and %g at code 31",
                        gain_i_fast, gain_q_fast, gain_i_slow, gain_q_slow));

        // bus open again in normal operation
        write(word(1'b0, 1'b1, 2'd1, 5'd14));
        expect_word(word(1'b0, 1'b1, 2'd1, 5'd14));
        check_state("normal operation after the tones");
        check(bus == 0.0 && bus_driven === 1'b0,
              $sformatf("bus expected open after the tones, got %g V, driven %b", bus, bus_driven));

        // models: the controller's code was unknown before the first reset, and never since
        check(channel_i.code_errors == 1 && channel_q.code_errors == 1,
              $sformatf("models: unknown code expected flagged once before reset, flagged %0d times on I and %0d on Q",
                        channel_i.code_errors, channel_q.code_errors));
        check(channel_i.nonconverged == 0 && channel_q.nonconverged == 0,
              $sformatf("models: %0d steps on I and %0d on Q did not converge in normal operation",
                        channel_i.nonconverged, channel_q.nonconverged));

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // A hung sequence prints no counts, so the bench fails on it.
    initial begin
        #1ms;
        $fatal(1, "watchdog: sequence not finished after 1 ms");
    end

endmodule
