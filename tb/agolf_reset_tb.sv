// Reset test of the test controller for one filter and for the I/Q pair: output bits left unknown by RSTN.
`timescale 1ns/1ps

module agolf_reset_tb;

    logic       rstn;   // every input starts unknown
    logic       sclk;
    logic       sdi;
    logic       sen;

    // ONE FILTER
    logic [4:0] code;
    logic       test_en;
    logic [2:0] atb_en;

    agolf_ctrl dut (
        .rstn(rstn), .sclk(sclk), .sdi(sdi), .sen(sen),
        .code(code), .test_en(test_en), .atb_en(atb_en)
    );

    // I/Q PAIR
    logic [4:0] pair_code;
    logic       pair_test_en;
    logic [5:0] pair_atb_en;

    agolf_ctrl #(.CHANNELS(2)) pair (
        .rstn(rstn), .sclk(sclk), .sdi(sdi), .sen(sen),
        .code(pair_code), .test_en(pair_test_en), .atb_en(pair_atb_en)
    );

    int unknown = 0;

    task automatic count(input string label);
        logic [8:0]  outputs;
        logic [11:0] pair_outputs;
        int bits, pair_bits;
        outputs      = {code, test_en, atb_en};
        pair_outputs = {pair_code, pair_test_en, pair_atb_en};
        bits = 0;
        pair_bits = 0;
        foreach (outputs[i])
            if ($isunknown(outputs[i]))
                bits++;
        foreach (pair_outputs[i])
            if ($isunknown(pair_outputs[i]))
                pair_bits++;
        if (bits != 0)
            $display("%t: %s: %0d output bits unknown (CODE %b, TEST_EN %b, ATB_EN %b)",
                     $realtime, label, bits, code, test_en, atb_en);
        if (pair_bits != 0)
            $display("%t: %s: %0d output bits of the pair's controller unknown (CODE %b, TEST_EN %b, ATB_EN %b)",
                     $realtime, label, pair_bits, pair_code, pair_test_en, pair_atb_en);
        unknown += bits + pair_bits;
    endtask

    task automatic inputs_unknown();
        sclk = 1'bx;
        sdi  = 1'bx;
        sen  = 1'bx;
    endtask

    task automatic inputs_idle();
        sclk = 1'b0;
        sdi  = 1'b0;
        sen  = 1'b0;
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // RSTN FROM X
        #50 rstn = 1'b0;
        #50 count("reset from X, inputs unknown");
        inputs_idle();
        #50 count("reset from X, inputs idle");
        rstn = 1'b1;
        #100 count("released, inputs idle");

        // RSTN FROM 1
        inputs_unknown();
        #50 rstn = 1'b0;
        #50 count("reset from 1, inputs unknown");
        inputs_idle();
        #50 count("reset from 1, inputs idle");
        rstn = 1'b1;
        #100 count("released, inputs idle");

        // RELEASED BEFORE THE INPUTS SETTLE
        inputs_unknown();
        rstn = 1'b0;
        #50 count("reset from 1, inputs unknown");
        rstn = 1'b1;
        #50 count("released, inputs unknown");
        inputs_idle();
        #100 count("released, inputs then idle");

        $display("reset_unknown = %0d", unknown);
        $finish;
    end

endmodule
