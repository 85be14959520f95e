module fuse_sequencer #(
    parameter int PGM_CYCLES                 = 20000,
    parameter int LIMITER_START_CYCLES       = 200,
    parameter int SETTLE_CYCLES              = 10,
    parameter int STROBE_DELAY_CYCLES        = 1,
    parameter int MARGIN_STROBE_DELAY_CYCLES = 4,
    parameter int STROBE_CYCLES              = 1,
    parameter int MARGIN_STROBE_CYCLES       = 1,
    parameter int RWL_HOLD_CYCLES            = 1
) (
    input  logic       CLK,
    input  logic       RSTN,
    input  logic       START,
    input  logic [7:0] DATA,
    output logic       FS_REQ,
    input  logic       FS_ACK,
    output logic [2:0] A,
    output logic       DIN,
    output logic       PGM,
    output logic       MARGIN,
    output logic       RWL,
    output logic       STROBE,
    input  logic [7:0] DOUT,
    output logic       BUSY,
    output logic       DONE,
    output logic       FAIL,
    output logic [2:0] FAIL_BIT,
    output logic [1:0] FAIL_CODE,
    output logic [7:0] TRIM
);

    localparam logic [1:0] FAIL_BLANK    = 2'd0;
    localparam logic [1:0] FAIL_VERIFY   = 2'd1;
    localparam logic [1:0] FAIL_OPPOSITE = 2'd2;
    localparam logic [1:0] FAIL_READBACK = 2'd3;

    // counter
    function automatic int longer(input int first, input int second);
        return first > second ? first : second;
    endfunction

    localparam int READ_LONGEST = longer(longer(STROBE_DELAY_CYCLES, MARGIN_STROBE_DELAY_CYCLES),
                                         longer(longer(STROBE_CYCLES, MARGIN_STROBE_CYCLES), RWL_HOLD_CYCLES));
    localparam int LONGEST = longer(longer(PGM_CYCLES, LIMITER_START_CYCLES), longer(SETTLE_CYCLES, READ_LONGEST));
    localparam int COUNT_BITS = LONGEST > 1 ? $clog2(LONGEST) : 1;

    // A count of 0 would load all ones and give the longest pulse instead of the shortest.
    if (PGM_CYCLES < 1 || LIMITER_START_CYCLES < 1 || SETTLE_CYCLES < 1 || STROBE_DELAY_CYCLES < 1 ||
        MARGIN_STROBE_DELAY_CYCLES < 1 || STROBE_CYCLES < 1 || MARGIN_STROBE_CYCLES < 1 || RWL_HOLD_CYCLES < 1) begin : counts
        $error("fuse_sequencer: every cycle count must be at least 1");
    end

    localparam logic [COUNT_BITS-1:0] PGM_LOAD           = COUNT_BITS'(PGM_CYCLES - 1);
    localparam logic [COUNT_BITS-1:0] LIMITER_LOAD       = COUNT_BITS'(LIMITER_START_CYCLES - 1);
    localparam logic [COUNT_BITS-1:0] SETTLE_LOAD        = COUNT_BITS'(SETTLE_CYCLES - 1);
    localparam logic [COUNT_BITS-1:0] STROBE_DELAY_LOAD  = COUNT_BITS'(STROBE_DELAY_CYCLES - 1);
    localparam logic [COUNT_BITS-1:0] MARGIN_DELAY_LOAD  = COUNT_BITS'(MARGIN_STROBE_DELAY_CYCLES - 1);
    localparam logic [COUNT_BITS-1:0] STROBE_LOAD        = COUNT_BITS'(STROBE_CYCLES - 1);
    localparam logic [COUNT_BITS-1:0] MARGIN_STROBE_LOAD = COUNT_BITS'(MARGIN_STROBE_CYCLES - 1);
    localparam logic [COUNT_BITS-1:0] RWL_HOLD_LOAD      = COUNT_BITS'(RWL_HOLD_CYCLES - 1);

    typedef enum logic [3:0] {
        IDLE, DRAIN, SETTLE, SETUP, ARMED, WORDLINE, STROBING, HOLD, LOAD, REQUEST, LIMITER, PROGRAM, RELEASE
    } state_t;

    typedef enum logic [1:0] {BLANK, VERIFY, OPPOSITE, FINAL} step_t;

    state_t state;
    step_t step;
    logic [COUNT_BITS-1:0] count;
    logic [7:0] data;
    logic [2:0] bit_index;
    logic blank_din, retried;

    // reset, asserted at once and released on the clock
    logic [1:0] reset_sync;
    logic reset_n;

    always_ff @(posedge CLK or negedge RSTN) begin
        if (!RSTN) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // synchronisers
    logic [1:0] start_sync, ack_sync;
    logic start_last;
    logic start_seen, fs_ack;

    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            start_sync <= 2'b00;
            ack_sync   <= 2'b00;
            start_last <= 1'b0;
        end else begin
            start_sync <= {start_sync[0], START};
            ack_sync   <= {ack_sync[0], FS_ACK};
            start_last <= start_sync[1];
        end
    end

    assign start_seen = start_sync[1] & ~start_last;
    assign fs_ack     = ack_sync[1];

    // read set-up
    logic read_din, sensed;
    logic [2:0] readback_bit;

    always_comb begin
        case (step)
            BLANK:    read_din = blank_din;
            OPPOSITE: read_din = ~data[bit_index];
            default:  read_din = data[bit_index];
        endcase
    end

    // DOUT is sampled only as RWL falls, at least one cycle after STROBE fell, when every
    // latch holds its decision, so it needs no synchroniser.
    assign sensed = DOUT[bit_index];

    always_comb begin
        readback_bit = 3'd0;
        for (int i = 7; i >= 0; i--) begin
            if (DOUT[i] != data[i]) readback_bit = 3'(i);
        end
    end

    // sequence
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            state     <= IDLE;
            step      <= BLANK;
            count     <= '0;
            data      <= 8'h00;
            bit_index <= 3'd0;
            blank_din <= 1'b0;
            retried   <= 1'b0;
            FS_REQ    <= 1'b0;
            A         <= 3'd0;
            DIN       <= 1'b0;
            PGM       <= 1'b0;
            MARGIN    <= 1'b0;
            RWL       <= 1'b0;
            STROBE    <= 1'b0;
            BUSY      <= 1'b0;
            DONE      <= 1'b0;
            FAIL      <= 1'b0;
            FAIL_BIT  <= 3'd0;
            FAIL_CODE <= 2'd0;
            TRIM      <= 8'h00;
        end else begin
            case (state)
                IDLE: begin
                    if (start_seen) begin
                        data      <= DATA;
                        step      <= BLANK;
                        bit_index <= 3'd0;
                        blank_din <= 1'b0;
                        retried   <= 1'b0;
                        BUSY      <= 1'b1;
                        DONE      <= 1'b0;
                        FAIL      <= 1'b0;
                        FAIL_BIT  <= 3'd0;
                        FAIL_CODE <= 2'd0;
                        state     <= DRAIN;
                    end
                end

                // FSOURCE below 50 mV, then settled
                DRAIN: begin
                    if (!fs_ack) begin
                        count <= SETTLE_LOAD;
                        state <= SETTLE;
                    end
                end

                SETTLE: begin
                    if (fs_ack) state <= DRAIN;
                    else if (count != 0) count <= count - 1'b1;
                    else state <= SETUP;
                end

                // read cycle
                SETUP: begin
                    A      <= bit_index;
                    DIN    <= read_din;
                    MARGIN <= (step != FINAL);
                    state  <= ARMED;
                end

                ARMED: begin
                    RWL   <= 1'b1;
                    count <= MARGIN ? MARGIN_DELAY_LOAD : STROBE_DELAY_LOAD;
                    state <= WORDLINE;
                end

                WORDLINE: begin
                    if (count != 0) begin
                        count <= count - 1'b1;
                    end else begin
                        STROBE <= 1'b1;
                        count  <= MARGIN ? MARGIN_STROBE_LOAD : STROBE_LOAD;
                        state  <= STROBING;
                    end
                end

                STROBING: begin
                    if (count != 0) begin
                        count <= count - 1'b1;
                    end else begin
                        STROBE <= 1'b0;
                        count  <= RWL_HOLD_LOAD;
                        state  <= HOLD;
                    end
                end

                HOLD: begin
                    if (count != 0) begin
                        count <= count - 1'b1;
                    end else begin
                        RWL <= 1'b0;
                        case (step)
                            BLANK: begin
                                if (sensed == DIN) begin
                                    FAIL      <= 1'b1;
                                    FAIL_BIT  <= bit_index;
                                    FAIL_CODE <= FAIL_BLANK;
                                    BUSY      <= 1'b0;
                                    DONE      <= 1'b1;
                                    state     <= IDLE;
                                end else if (!blank_din) begin
                                    blank_din <= 1'b1;
                                    state     <= SETUP;
                                end else if (bit_index != 3'd7) begin
                                    bit_index <= bit_index + 1'b1;
                                    blank_din <= 1'b0;
                                    state     <= SETUP;
                                end else begin
                                    bit_index <= 3'd0;
                                    state     <= LOAD;
                                end
                            end

                            VERIFY: begin
                                if (sensed == DIN) begin
                                    step  <= OPPOSITE;
                                    state <= SETUP;
                                end else if (!retried) begin
                                    retried <= 1'b1;
                                    state   <= LOAD;
                                end else begin
                                    FAIL      <= 1'b1;
                                    FAIL_BIT  <= bit_index;
                                    FAIL_CODE <= FAIL_VERIFY;
                                    BUSY      <= 1'b0;
                                    DONE      <= 1'b1;
                                    state     <= IDLE;
                                end
                            end

                            // the other link of the pair must still read intact
                            OPPOSITE: begin
                                if (sensed == DIN) begin
                                    FAIL      <= 1'b1;
                                    FAIL_BIT  <= bit_index;
                                    FAIL_CODE <= FAIL_OPPOSITE;
                                    BUSY      <= 1'b0;
                                    DONE      <= 1'b1;
                                    state     <= IDLE;
                                end else if (bit_index != 3'd7) begin
                                    bit_index <= bit_index + 1'b1;
                                    retried   <= 1'b0;
                                    state     <= LOAD;
                                end else begin
                                    step  <= FINAL;
                                    state <= SETUP;
                                end
                            end

                            FINAL: begin
                                TRIM <= DOUT;
                                if (DOUT != data) begin
                                    FAIL      <= 1'b1;
                                    FAIL_BIT  <= readback_bit;
                                    FAIL_CODE <= FAIL_READBACK;
                                end
                                BUSY  <= 1'b0;
                                DONE  <= 1'b1;
                                state <= IDLE;
                            end
                        endcase
                    end
                end

                // program pulse
                LOAD: begin
                    A      <= bit_index;
                    DIN    <= data[bit_index];
                    MARGIN <= 1'b0;
                    FS_REQ <= 1'b1;
                    state  <= REQUEST;
                end

                REQUEST: begin
                    if (fs_ack) begin
                        count <= LIMITER_LOAD;
                        state <= LIMITER;
                    end
                end

                // PGM waits for the current limiter, which starts once FSOURCE is at its program level
                LIMITER: begin
                    if (count != 0) begin
                        count <= count - 1'b1;
                    end else begin
                        PGM   <= 1'b1;
                        count <= PGM_LOAD;
                        state <= PROGRAM;
                    end
                end

                PROGRAM: begin
                    if (count != 0) begin
                        count <= count - 1'b1;
                    end else begin
                        PGM   <= 1'b0;
                        state <= RELEASE;
                    end
                end

                // PGM has been low for a cycle before FSOURCE is released
                RELEASE: begin
                    FS_REQ <= 1'b0;
                    step   <= VERIFY;
                    state  <= DRAIN;
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
