`timescale 1ns / 1ps

module efuse_array_model (
    input  logic [2:0] A,
    input  logic       DIN,
    input  logic       PGM,
    input  logic       MARGIN,
    input  logic       RWL,
    input  logic       STROBE,
    output logic [7:0] DOUT,
    input  logic       FS_REQ,
    output logic       FS_ACK
);

    // read and program rules, ns and V
    localparam real NORMAL_STROBE_DELAY = 6.0;
    localparam real MARGIN_STROBE_DELAY = 30.0;
    localparam real NORMAL_STROBE_WIDTH = 2.0;
    localparam real MARGIN_STROBE_WIDTH = 4.0;
    localparam real RWL_AFTER_STROBE    = 1.0;
    localparam real READ_GAP            = 6.0;
    localparam real PIN_SETUP           = 1.0;
    localparam real LIMITER_START       = 2000.0;
    localparam real FSOURCE_PROGRAM     = 3.0;
    localparam real FSOURCE_READ        = 0.05;
    localparam real DECISION_DELAY      = 1.0;
    localparam real STEP                = 0.5;
    localparam real SLACK               = 0.001;

    // set by the testbench
    real clock_ns = 10.0;
    real pgm_minimum_ns = 200000.0;
    real rise_ns = 200.0;
    real fall_ns = 300.0;
    real fsource_top = 3.3;
    logic ack_early = 1'b0;
    logic [7:0] blown_true, blown_comp;
    logic [7:0] stuck_true, stuck_comp;
    logic [7:0] late_true, late_comp;
    logic [7:0] twin;
    logic [7:0] misread;

    // results
    int pulses_true [8];
    int pulses_comp [8];
    int requests;
    int violations;
    int fsource_reads;
    real pgm_shortest, pgm_longest, wait_shortest;

    real fsource;
    real now;
    real pins_changed, rwl_rise, rwl_fall, strobe_rise, strobe_fall, pgm_rise, pgm_fall, level_reached;
    logic reading, strobing, strobed, window, live, read_margin, read_din;
    logic [2:0] read_column;
    logic programming, supply_held, program_din, read_seen, pgm_seen, at_level;
    logic [2:0] program_column;

    task automatic violation(input string what);
        violations++;
        $display("array: %0.2f ns: %s", $realtime, what);
    endtask

    task automatic fresh();
        blown_true = 8'h00;
        blown_comp = 8'h00;
        stuck_true = 8'h00;
        stuck_comp = 8'h00;
        late_true  = 8'h00;
        late_comp  = 8'h00;
        twin       = 8'h00;
        misread    = 8'h00;
        ack_early  = 1'b0;
        fall_ns    = 300.0;
        for (int i = 0; i < 8; i++) begin
            pulses_true[i] = 0;
            pulses_comp[i] = 0;
        end
        requests = 0;
        violations = 0;
        fsource_reads = 0;
        pgm_shortest = -1.0;
        pgm_longest = -1.0;
        wait_shortest = -1.0;
    endtask

    initial begin
        fresh();
        DOUT = 8'h00;
        FS_ACK = 1'b0;
        fsource = 0.0;
        reading = 1'b0;
        strobing = 1'b0;
        strobed = 1'b0;
        window = 1'b0;
        live = 1'b0;
        programming = 1'b0;
        supply_held = 1'b0;
        read_seen = 1'b0;
        pgm_seen = 1'b0;
        at_level = 1'b0;
        pins_changed = 0.0;
    end

    // FSOURCE ramps and its acknowledge
    // FS_ACK rises at the program level and falls below 50 mV. With ack_early set it falls
    // with FS_REQ while FSOURCE is still high, which is the broken acknowledge of a bench case.
    initial begin
        #(STEP / 2);
        forever begin
            #(STEP);
            if (FS_REQ === 1'b1) begin
                fsource = fsource + fsource_top * STEP / rise_ns;
                if (fsource > fsource_top) fsource = fsource_top;
            end else begin
                fsource = fsource - fsource_top * STEP / fall_ns;
                if (fsource < 0.0) fsource = 0.0;
            end
            if (fsource >= FSOURCE_PROGRAM && !at_level) begin
                at_level = 1'b1;
                level_reached = $realtime;
            end else if (fsource < FSOURCE_PROGRAM) begin
                at_level = 1'b0;
            end
            if (fsource >= FSOURCE_PROGRAM) FS_ACK = 1'b1;
            else if (fsource <= FSOURCE_READ) FS_ACK = 1'b0;
            if (ack_early && FS_REQ !== 1'b1) FS_ACK = 1'b0;
            if (programming && fsource < FSOURCE_PROGRAM) supply_held = 1'b0;

            // Nothing moves while FSOURCE rests at either end, so the ramp sleeps until FS_REQ
            // changes and then picks up its grid a quarter step off the clock edges again.
            if (FS_REQ === 1'b1 ? fsource == fsource_top : fsource == 0.0) begin
                @(FS_REQ);
                #(STEP / 2);
            end
        end
    end

    always @(posedge FS_REQ) if (FS_REQ === 1'b1) requests++;

    // PGM must already be low when FS_REQ falls, whichever of the two edges runs first
    always @(negedge FS_REQ) begin
        if (FS_REQ === 1'b0 && (programming || PGM === 1'b1 || (pgm_seen && $realtime - pgm_fall < SLACK)))
            violation("FS_REQ released with PGM high");
    end

    // protected windows of A, DIN and MARGIN
    always @(A or DIN or MARGIN) begin
        now = $realtime;
        pins_changed = now;
        if (window) violation($sformatf("A, DIN or MARGIN changed between RWL and the fall of STROBE (A=%0d DIN=%b MARGIN=%b)", A, DIN, MARGIN));
        if (programming) violation("A, DIN or MARGIN changed during PGM");
        else if (pgm_seen && now - pgm_fall < clock_ns - SLACK)
            violation($sformatf("A, DIN or MARGIN changed %0.2f ns after PGM fell", now - pgm_fall));
    end

    // read: preset at the rise of RWL
    always @(posedge RWL) begin
        if (RWL === 1'b1) begin
            now = $realtime;
            reading = 1'b1;
            window = 1'b1;
            strobed = 1'b0;
            live = 1'b1;
            read_margin = MARGIN;
            read_din = DIN;
            read_column = A;
            if (read_seen && now - rwl_fall < READ_GAP - SLACK)
                violation($sformatf("RWL rose %0.2f ns after the last read", now - rwl_fall));
            if (now - pins_changed < PIN_SETUP - SLACK)
                violation($sformatf("A, DIN or MARGIN changed %0.2f ns before RWL", now - pins_changed));
            if (PGM !== 1'b0) begin
                violation("RWL with PGM high");
                live = 1'b0;
            end
            if (fsource > FSOURCE_READ) begin
                fsource_reads++;
                violation($sformatf("read with FSOURCE at %0.3f V", fsource));
                live = 1'b0;
            end
            rwl_rise = now;
            if (MARGIN) DOUT[A] = ~DIN;
            else DOUT = 8'h00;
        end
    end

    always @(posedge STROBE) begin
        if (STROBE === 1'b1) begin
            now = $realtime;
            if (!reading) begin
                violation("STROBE without RWL");
            end else begin
                strobing = 1'b1;
                strobed = 1'b1;
                strobe_rise = now;
                if (now - rwl_rise < (read_margin ? MARGIN_STROBE_DELAY : NORMAL_STROBE_DELAY) - SLACK) begin
                    violation($sformatf("%s read strobed %0.2f ns after RWL", read_margin ? "margin" : "normal",
                                        now - rwl_rise));
                    live = 1'b0;
                end
                if (live && fsource > FSOURCE_READ) begin
                    fsource_reads++;
                    violation($sformatf("strobe with FSOURCE at %0.3f V", fsource));
                    live = 1'b0;
                end
            end
        end
    end

    // decision
    // The latch decides when STROBE rises, but DOUT is given its value only after STROBE
    // falls, so a sequencer that samples DOUT early reads the fail value.
    always @(negedge STROBE) begin
        if (strobing) begin
            now = $realtime;
            strobing = 1'b0;
            window = 1'b0;
            strobe_fall = now;
            if (now - strobe_rise < (read_margin ? MARGIN_STROBE_WIDTH : NORMAL_STROBE_WIDTH) - SLACK) begin
                violation($sformatf("%s read STROBE high for %0.2f ns", read_margin ? "margin" : "normal",
                                    now - strobe_rise));
                live = 1'b0;
            end
            if (live) begin
                if (read_margin) begin
                    if (read_din ? blown_true[read_column] : blown_comp[read_column])
                        DOUT[read_column] <= #(DECISION_DELAY) read_din;
                    else
                        DOUT[read_column] <= #(DECISION_DELAY) ~read_din;
                end else begin
                    // a pair with both links intact or both blown reads 0
                    DOUT <= #(DECISION_DELAY) (blown_true & ~blown_comp) ^ misread;
                end
            end
        end
    end

    always @(negedge RWL) begin
        if (reading) begin
            now = $realtime;
            if (strobing) violation("RWL fell with STROBE high");
            else if (strobed && now - strobe_fall < RWL_AFTER_STROBE - SLACK)
                violation($sformatf("RWL fell %0.2f ns after STROBE", now - strobe_fall));
            reading = 1'b0;
            strobing = 1'b0;
            window = 1'b0;
            read_seen = 1'b1;
            rwl_fall = now;
        end
    end

    // program
    always @(posedge PGM) begin
        if (PGM === 1'b1) begin
            now = $realtime;
            programming = 1'b1;
            pgm_rise = now;
            program_column = A;
            program_din = DIN;
            supply_held = fsource >= FSOURCE_PROGRAM;
            if (RWL !== 1'b0) violation("PGM with RWL high");
            if (now - pins_changed < clock_ns - SLACK)
                violation($sformatf("A, DIN or MARGIN changed %0.2f ns before PGM", now - pins_changed));
            if (!supply_held) begin
                violation($sformatf("PGM with FSOURCE at %0.3f V", fsource));
            end else begin
                if (wait_shortest < 0.0 || now - level_reached < wait_shortest) wait_shortest = now - level_reached;
                if (now - level_reached < LIMITER_START - SLACK)
                    violation($sformatf("PGM %0.2f ns after FSOURCE reached its program level", now - level_reached));
            end
            if (DIN) pulses_true[A]++;
            else pulses_comp[A]++;
        end
    end

    always @(negedge PGM) begin
        if (programming) begin
            now = $realtime;
            programming = 1'b0;
            pgm_seen = 1'b1;
            pgm_fall = now;
            if (pgm_shortest < 0.0 || now - pgm_rise < pgm_shortest) pgm_shortest = now - pgm_rise;
            if (now - pgm_rise > pgm_longest) pgm_longest = now - pgm_rise;
            if (now - pgm_rise < pgm_minimum_ns - SLACK)
                violation($sformatf("PGM pulse of %0.2f ns", now - pgm_rise));
            else if (supply_held)
                blow(program_column, program_din);
        end
    end

    // A late link blows on its second pulse, a stuck one never, and a twin pair loses
    // both links to either pulse.
    task automatic blow(input logic [2:0] column, input logic din);
        if (din) begin
            if (stuck_true[column]) return;
            if (late_true[column] && pulses_true[column] < 2) return;
        end else begin
            if (stuck_comp[column]) return;
            if (late_comp[column] && pulses_comp[column] < 2) return;
        end
        if (din || twin[column]) blown_true[column] = 1'b1;
        if (!din || twin[column]) blown_comp[column] = 1'b1;
    endtask

endmodule
