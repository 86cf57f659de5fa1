// AGOLF test controller: a three-wire write port that holds the tuning code and the test-bus select.
// CHANNELS = 1 serves one filter (agolf_top): 8-bit frames {TEST_EN, ATB_SEL[1:0], CODE[4:0]}.
// CHANNELS = 2 serves the I/Q pair (agolf_iq): 9-bit frames {TEST_EN, CH, ATB_SEL[1:0], CODE[4:0]};
// the code reaches both channels, and the bus select reaches channel CH's three enables only.
module agolf_ctrl #(
    parameter int CHANNELS = 1
) (
    input  logic                  rstn,     // asynchronous, active low
    input  logic                  sclk,
    input  logic                  sdi,
    input  logic                  sen,      // frame enable, high during a frame
    output logic [4:0]            code,
    output logic                  test_en,
    output logic [3*CHANNELS-1:0] atb_en    // one-hot, 0 = bus open; I's three, then Q's
);

    localparam int         FRAME      = 7 + CHANNELS;              // bits a frame, MSB first
    localparam logic [4:0] RESET_CODE = 5'd14;
    localparam logic [3:0] COUNT_MAX  = 4'(FRAME + 1);             // one past a whole frame

    if (CHANNELS != 1 && CHANNELS != 2) begin : g_channels_bad
        $error("agolf_ctrl: CHANNELS must be 1 or 2");
    end

    function automatic logic [2:0] onehot(input logic [1:0] select);
        case (select)
            2'd1:    onehot = 3'b001;   // OUTP, OUTN
            2'd2:    onehot = 3'b010;   // A1's CMS, CMC
            2'd3:    onehot = 3'b100;   // A2's CMS, CMC
            default: onehot = 3'b000;
        endcase
    endfunction

    // SCLK SIDE
    // The count restarts at the first edge of a frame, found by comparing the
    // SEN side's flag with our copy of it. SEN never clears the count itself,
    // because a clear racing SEN's commit can lose or half-load a good frame.
    logic [FRAME-1:0] shift;
    logic [3:0]       count;       // saturates at COUNT_MAX
    logic             seen_flag;   // copy of frame_flag, taken at a frame's first edge
    logic             frame_flag;  // SEN side

    always_ff @(posedge sclk or negedge rstn) begin
        if (!rstn) begin
            shift     <= '0;
            count     <= '0;
            seen_flag <= 1'b0;
        end else if (sen) begin
            shift <= {shift[FRAME-2:0], sdi};
            if (seen_flag != frame_flag) begin
                count     <= 4'd1;
                seen_flag <= frame_flag;
            end else if (count != COUNT_MAX) begin
                count <= count + 4'd1;
            end
        end
    end

    // BUS SELECT OF A WHOLE FRAME
    // With two channels, CH (the bit after TEST_EN) shifts the one-hot select
    // onto Q's three enables.
    logic [3*CHANNELS-1:0] select_word;
    if (CHANNELS == 2) begin : g_pair
        assign select_word = shift[7] ? {onehot(shift[6:5]), 3'b000} : {3'b000, onehot(shift[6:5])};
    end else begin : g_single
        assign select_word = onehot(shift[6:5]);
    end

    // SEN SIDE
    // A frame that had an edge leaves seen_flag equal to frame_flag. An empty
    // frame leaves them different, so it commits nothing and sets the same
    // flag value again.
    wire frame_done = (seen_flag == frame_flag) && (count == 4'(FRAME));

    always_ff @(negedge sen or negedge rstn) begin
        if (!rstn) begin
            frame_flag <= 1'b1;
            code       <= RESET_CODE;
            test_en    <= 1'b0;
            atb_en     <= '0;
        end else begin
            frame_flag <= ~seen_flag;
            if (frame_done) begin
                code    <= shift[4:0];
                test_en <= shift[FRAME-1];
                atb_en  <= shift[FRAME-1] ? select_word : '0;
            end
        end
    end

endmodule
