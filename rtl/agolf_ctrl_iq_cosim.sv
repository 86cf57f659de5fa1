// AGOLF test controller of the I/Q pair (CHANNELS = 2) with its pins gathered into one input and one output vector for ngspice's d_cosim.
module agolf_ctrl_iq_cosim (
    input  logic [3:0]  pins_in,    // rstn, sclk, sdi, sen
    output logic [11:0] pins_out    // atb_en[5:0] (Q's 5..3, I's 2..0), test_en, code[4:0]
);

    agolf_ctrl #(.CHANNELS(2)) ctrl (
        .rstn    (pins_in[3]),
        .sclk    (pins_in[2]),
        .sdi     (pins_in[1]),
        .sen     (pins_in[0]),
        .code    (pins_out[4:0]),
        .test_en (pins_out[5]),
        .atb_en  (pins_out[11:6])
    );

endmodule
