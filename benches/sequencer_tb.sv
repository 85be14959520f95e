`timescale 1ns / 1ps

module sequencer_tb;

    localparam real FAST_NS = 10.0;
    localparam real SLOW_NS = 100.0;
    localparam real PROGRAM_NS = 200000.0;

    // Every case but one runs a sequencer whose pulse is cut to SHORT_PGM_CYCLES to keep the
    // bench short, and the array model then blows a link after 100 ns, as the fast fuse model
    // of the analog benches does. The case with the default counts needs the whole 200 us.
    localparam int SHORT = 0;
    localparam int FULL = 1;
    localparam int SHORT_PGM_CYCLES = 10;
    localparam real SHORT_PGM_NS = 100.0;

    // watchdogs, in cycles of the running clock
    localparam int CASE_BASE_CYCLES = 6000;
    localparam int CASE_PULSES = 16;
    localparam int CASE_COUNT = 30;

    localparam logic [1:0] BLANK    = 2'd0;
    localparam logic [1:0] VERIFY   = 2'd1;
    localparam logic [1:0] OPPOSITE = 2'd2;
    localparam logic [1:0] READBACK = 2'd3;

    logic CLK = 1'b0;
    logic RSTN;
    logic START = 1'b0;
    logic [7:0] DATA = 8'h00;
    logic FS_REQ, FS_ACK, DIN, PGM, MARGIN, RWL, STROBE;
    logic BUSY, DONE, FAIL;
    logic [2:0] A, FAIL_BIT;
    logic [1:0] FAIL_CODE;
    logic [7:0] DOUT, TRIM;

    real period = FAST_NS;

    always #(period / 2.0) CLK = ~CLK;

    // two sequencers, the idle one held in reset
    int profile = SHORT;
    logic [1:0] reset_n, fs_req, din, pgm, margin, rwl, strobe, busy, done, fail;
    logic [1:0][2:0] address, fail_bit;
    logic [1:0][1:0] fail_code;
    logic [1:0][7:0] trim;

    assign reset_n[SHORT] = profile == SHORT ? RSTN : 1'b0;
    assign reset_n[FULL]  = profile == FULL ? RSTN : 1'b0;

    fuse_sequencer #(.PGM_CYCLES(SHORT_PGM_CYCLES)) short_dut (
        .CLK, .RSTN(reset_n[SHORT]), .START, .DATA, .FS_REQ(fs_req[SHORT]), .FS_ACK, .A(address[SHORT]),
        .DIN(din[SHORT]), .PGM(pgm[SHORT]), .MARGIN(margin[SHORT]), .RWL(rwl[SHORT]), .STROBE(strobe[SHORT]),
        .DOUT, .BUSY(busy[SHORT]), .DONE(done[SHORT]), .FAIL(fail[SHORT]), .FAIL_BIT(fail_bit[SHORT]),
        .FAIL_CODE(fail_code[SHORT]), .TRIM(trim[SHORT])
    );

    fuse_sequencer full_dut (
        .CLK, .RSTN(reset_n[FULL]), .START, .DATA, .FS_REQ(fs_req[FULL]), .FS_ACK, .A(address[FULL]),
        .DIN(din[FULL]), .PGM(pgm[FULL]), .MARGIN(margin[FULL]), .RWL(rwl[FULL]), .STROBE(strobe[FULL]),
        .DOUT, .BUSY(busy[FULL]), .DONE(done[FULL]), .FAIL(fail[FULL]), .FAIL_BIT(fail_bit[FULL]),
        .FAIL_CODE(fail_code[FULL]), .TRIM(trim[FULL])
    );

    assign FS_REQ    = fs_req[profile];
    assign A         = address[profile];
    assign DIN       = din[profile];
    assign PGM       = pgm[profile];
    assign MARGIN    = margin[profile];
    assign RWL       = rwl[profile];
    assign STROBE    = strobe[profile];
    assign BUSY      = busy[profile];
    assign DONE      = done[profile];
    assign FAIL      = fail[profile];
    assign FAIL_BIT  = fail_bit[profile];
    assign FAIL_CODE = fail_code[profile];
    assign TRIM      = trim[profile];

    efuse_array_model array (.*);

    function automatic int pgm_cycles(input int sequencer);
        return sequencer == FULL ? full_dut.PGM_CYCLES : short_dut.PGM_CYCLES;
    endfunction

    function automatic int case_cycles(input int sequencer);
        int wait_cycles;

        wait_cycles = sequencer == FULL ? full_dut.LIMITER_START_CYCLES : short_dut.LIMITER_START_CYCLES;
        return CASE_BASE_CYCLES + CASE_PULSES * (pgm_cycles(sequencer) + wait_cycles);
    endfunction

    int failures = 0;
    int stuck_missed = 0;
    int reset_unknowns = 0;
    real pgm_high = -1.0;
    real limiter_wait = -1.0;
    string case_name;

    task automatic fault(input string what);
        failures++;
        $display("FAIL %s: %s", case_name, what);
    endtask

    // unknown outputs of both sequencers, from the first reset to the end
    // Icarus 13 reports every concatenation as unknown, so test a copy
    logic [67:0] outputs;
    logic watching = 1'b0;

    task automatic check_known(input string when);
        outputs = {fs_req, address, din, pgm, margin, rwl, strobe, busy, done, fail, fail_bit, fail_code, trim};
        if (!$isunknown(outputs)) return;
        for (int i = 0; i < 68; i++) begin
            if ($isunknown(outputs[i])) begin
                reset_unknowns++;
                if (reset_unknowns <= 10) $display("UNKNOWN %s: output bit %0d at %0.2f ns", when, i, $realtime);
            end
        end
    endtask

    always @(negedge CLK) if (watching) check_known("clock");

    // TRIM may change once in a run, after the final read has decided
    int trim_changes = 0;

    always @(TRIM) if (RSTN === 1'b1) trim_changes++;

    // case steps
    task automatic begin_case(input string name, input real clock_ns, input int sequencer);
        case_name = name;
        RSTN = 1'b0;
        START = 1'b0;
        #1;
        check_known("reset");
        profile = sequencer;
        period = clock_ns;
        array.clock_ns = clock_ns;
        array.pgm_minimum_ns = sequencer == FULL ? PROGRAM_NS : SHORT_PGM_NS;
        array.fresh();
        repeat (2) @(negedge CLK);
        RSTN = 1'b1;
        @(negedge CLK);
    endtask

    task automatic run(input logic [7:0] word);
        int cycles, limit;

        DATA = word;
        trim_changes = 0;
        START = 1'b1;
        cycles = 0;
        while (BUSY !== 1'b1 && cycles < 10) begin
            @(negedge CLK);
            cycles++;
        end
        START = 1'b0;
        if (BUSY !== 1'b1) fault("BUSY did not rise after START");

        cycles = 0;
        limit = case_cycles(profile);
        while (DONE !== 1'b1 && cycles < limit) begin
            @(negedge CLK);
            cycles++;
        end
        if (DONE !== 1'b1) fault($sformatf("DONE did not rise within %0d cycles", limit));
        $display("case %s: %0d cycles, FAIL=%b FAIL_BIT=%0d FAIL_CODE=%0d TRIM=%h, %0d violations, PGM %0.2f to %0.2f ns, FSOURCE to PGM %0.2f ns",
                 case_name, cycles, FAIL, FAIL_BIT, FAIL_CODE, TRIM, array.violations,
                 array.pgm_shortest, array.pgm_longest, array.wait_shortest);
        check_pulse_widths();
    endtask

    // every pulse of a run exactly its count of cycles, and the start-up wait over every case
    task automatic check_pulse_widths();
        real width;

        width = pgm_cycles(profile) * period;
        if (array.pgm_shortest >= 0.0 && (array.pgm_shortest < width - array.SLACK || array.pgm_longest > width + array.SLACK))
            fault($sformatf("PGM pulses of %0.2f to %0.2f ns, expected %0.2f ns", array.pgm_shortest, array.pgm_longest, width));
        if (array.wait_shortest >= 0.0 && (limiter_wait < 0.0 || array.wait_shortest < limiter_wait))
            limiter_wait = array.wait_shortest;
    endtask

    task automatic check_idle();
        if (trim_changes > 1) fault($sformatf("TRIM changed %0d times in one run", trim_changes));
        if (BUSY !== 1'b0) fault("BUSY still high");
        if (PGM !== 1'b0 || FS_REQ !== 1'b0 || RWL !== 1'b0 || STROBE !== 1'b0)
            fault("PGM, FS_REQ, RWL or STROBE left high");
    endtask

    // pulses expected on each link of the bits below limit, and on bit limit itself
    task automatic check_pulses(input logic [7:0] word, input int limit, input int last, input int late_bit);
        for (int i = 0; i < 8; i++) begin
            int want, got, other;

            want = i < limit ? (i == late_bit ? 2 : 1) : (i == limit ? last : 0);
            got = word[i] ? array.pulses_true[i] : array.pulses_comp[i];
            other = word[i] ? array.pulses_comp[i] : array.pulses_true[i];
            if (got != want) fault($sformatf("bit %0d: %0d program pulses, expected %0d", i, got, want));
            if (other != 0) fault($sformatf("bit %0d: %0d pulses on the link that DATA leaves intact", i, other));
        end
    endtask

    task automatic expect_pass(input logic [7:0] word, input int late_bit);
        check_idle();
        if (FAIL !== 1'b0) fault($sformatf("FAIL raised with bit %0d, code %0d", FAIL_BIT, FAIL_CODE));
        if (TRIM !== word) fault($sformatf("TRIM = %h, expected %h", TRIM, word));
        if (array.blown_true !== word || array.blown_comp !== ~word)
            fault($sformatf("links blown %h/%h, expected %h/%h", array.blown_true, array.blown_comp, word, ~word));
        if (array.violations != 0) fault($sformatf("%0d array violations", array.violations));
        check_pulses(word, 8, 0, late_bit);
    endtask

    task automatic expect_fail(input logic [7:0] word, input logic [2:0] bit_index, input logic [1:0] code,
                               input int pulses, input logic stuck);
        check_idle();
        if (DONE !== 1'b1 || FAIL !== 1'b1 || FAIL_BIT !== bit_index || FAIL_CODE !== code) begin
            if (stuck) begin
                stuck_missed++;
                $display("MISSED %s: FAIL=%b FAIL_BIT=%0d FAIL_CODE=%0d, expected bit %0d code %0d",
                         case_name, FAIL, FAIL_BIT, FAIL_CODE, bit_index, code);
            end else begin
                fault($sformatf("FAIL=%b FAIL_BIT=%0d FAIL_CODE=%0d, expected bit %0d code %0d",
                                FAIL, FAIL_BIT, FAIL_CODE, bit_index, code));
            end
        end
        if (array.violations != 0) fault($sformatf("%0d array violations", array.violations));
        check_pulses(word, code == BLANK ? -1 : int'(bit_index), pulses, -1);
    endtask

    // cases
    logic [7:0] patterns [4] = '{8'h00, 8'hff, 8'ha5, 8'h5a};

    // RSTN is driven rather than initialised, so that the reset sees a falling edge
    initial begin
        int cycles;

        #0.5;
        RSTN = 1'b0;
        #0.5;
        check_known("reset");
        watching = 1'b1;

        // four words on a fresh array
        foreach (patterns[i]) begin
            begin_case($sformatf("pattern %h", patterns[i]), FAST_NS, SHORT);
            run(patterns[i]);
            expect_pass(patterns[i], -1);
        end

        // the default counts at the reference clock, 200 us pulses end to end
        begin_case("pattern a5 with the default pulse", FAST_NS, FULL);
        run(8'ha5);
        expect_pass(8'ha5, -1);
        if (array.pgm_shortest < 0.0) fault("no program pulse");
        else if (array.pgm_shortest < PROGRAM_NS - array.SLACK || array.pgm_longest > PROGRAM_NS + array.SLACK)
            fault($sformatf("PGM pulses of %0.2f to %0.2f ns, expected %0.2f ns", array.pgm_shortest, array.pgm_longest, PROGRAM_NS));
        pgm_high = array.pgm_shortest;

        // pulses ten times longer from the same counts
        begin_case("pattern a5 at the slowest clock", SLOW_NS, SHORT);
        run(8'ha5);
        expect_pass(8'ha5, -1);

        // stuck links, both sides
        begin_case("true link of bit 5 stuck", FAST_NS, SHORT);
        array.stuck_true[5] = 1'b1;
        run(8'ha5);
        expect_fail(8'ha5, 3'd5, VERIFY, 2, 1'b1);

        begin_case("complement link of bit 2 stuck", FAST_NS, SHORT);
        array.stuck_comp[2] = 1'b1;
        run(8'h5a);
        expect_fail(8'h5a, 3'd2, VERIFY, 2, 1'b1);

        begin_case("true link of bit 4 blows on the retry", FAST_NS, SHORT);
        array.late_true[4] = 1'b1;
        run(8'hff);
        expect_pass(8'hff, 4);

        begin_case("complement link of bit 3 blows on the retry", FAST_NS, SHORT);
        array.late_comp[3] = 1'b1;
        run(8'ha5);
        expect_pass(8'ha5, 3);

        // a second part on the tester, with TRIM still holding the first word
        begin_case("second run without a reset", FAST_NS, SHORT);
        run(8'ha5);
        expect_pass(8'ha5, -1);
        array.fresh();
        run(8'h5a);
        expect_pass(8'h5a, -1);
        if (trim_changes != 1) fault($sformatf("TRIM changed %0d times from a5 to 5a", trim_changes));

        // margin reads pass but the normal read of bit 2 is wrong
        begin_case("normal read of bit 2 inverted", FAST_NS, SHORT);
        array.misread[2] = 1'b1;
        run(8'h5a);
        check_idle();
        if (FAIL !== 1'b1 || FAIL_BIT !== 3'd2 || FAIL_CODE !== READBACK)
            fault($sformatf("FAIL=%b FAIL_BIT=%0d FAIL_CODE=%0d, expected bit 2 code %0d",
                            FAIL, FAIL_BIT, FAIL_CODE, READBACK));
        if (TRIM !== 8'h5e) fault($sformatf("TRIM = %h, expected the word as read, 5e", TRIM));
        if (array.violations != 0) fault($sformatf("%0d array violations", array.violations));
        check_pulses(8'h5a, 8, 0, -1);

        // both links of a pair blown by one pulse
        begin_case("bit 6 programmed to 0 loses both links", FAST_NS, SHORT);
        array.twin[6] = 1'b1;
        run(8'ha5);
        expect_fail(8'ha5, 3'd6, OPPOSITE, 1, 1'b0);

        begin_case("bit 7 programmed to 1 loses both links", FAST_NS, SHORT);
        array.twin[7] = 1'b1;
        run(8'ha5);
        expect_fail(8'ha5, 3'd7, OPPOSITE, 1, 1'b0);

        // array not blank
        begin_case("complement link of bit 1 blown before the run", FAST_NS, SHORT);
        array.blown_comp[1] = 1'b1;
        run(8'h5a);
        expect_fail(8'h5a, 3'd1, BLANK, 0, 1'b0);
        if (array.requests != 0) fault("FSOURCE requested after a failed blank screen");

        begin_case("true link of bit 4 blown before the run", FAST_NS, SHORT);
        array.blown_true[4] = 1'b1;
        run(8'h00);
        expect_fail(8'h00, 3'd4, BLANK, 0, 1'b0);
        if (array.requests != 0) fault("FSOURCE requested after a failed blank screen");

        // FS_ACK falls with FS_REQ while FSOURCE takes 3 us to fall, so every verify of
        // bit 0 reads with FSOURCE high and must fail
        begin_case("FSOURCE still high after FS_ACK falls", FAST_NS, SHORT);
        array.ack_early = 1'b1;
        array.fall_ns = 3000.0;
        run(8'ha5);
        check_idle();
        if (FAIL !== 1'b1 || FAIL_BIT !== 3'd0 || FAIL_CODE !== VERIFY)
            fault($sformatf("FAIL=%b FAIL_BIT=%0d FAIL_CODE=%0d, expected bit 0 code %0d",
                            FAIL, FAIL_BIT, FAIL_CODE, VERIFY));
        if (array.fsource_reads == 0) fault("no read with FSOURCE high, so the case tested nothing");
        if (array.violations != array.fsource_reads)
            fault($sformatf("%0d array violations besides the reads with FSOURCE high",
                            array.violations - array.fsource_reads));
        check_pulses(8'ha5, 0, 2, -1);

        // reset with FSOURCE up, then a run that must wait for it to fall
        begin_case("reset with FSOURCE high", FAST_NS, SHORT);
        DATA = 8'ha5;
        START = 1'b1;
        cycles = 0;
        while (FS_ACK !== 1'b1 && cycles < case_cycles(profile)) begin
            @(negedge CLK);
            cycles++;
        end
        START = 1'b0;
        if (FS_ACK !== 1'b1) fault("FSOURCE was never requested");
        if (PGM !== 1'b0) fault("PGM already high when FS_ACK was seen");
        RSTN = 1'b0;
        #1;
        check_known("reset");
        if (PGM !== 1'b0 || FS_REQ !== 1'b0 || RWL !== 1'b0 || STROBE !== 1'b0 || BUSY !== 1'b0 ||
            DONE !== 1'b0 || FAIL !== 1'b0)
            fault("an output stayed high through the reset");
        repeat (3) @(negedge CLK);
        RSTN = 1'b1;
        @(negedge CLK);
        if (array.fsource < 1.0) fault("FSOURCE was down before the new run started, so the case tested nothing");
        run(8'ha5);
        expect_pass(8'ha5, -1);

        // figures, in whole ns rounded down
        if (limiter_wait < 0.0) fault("no program pulse in any case");
        $display("failures = %0d", failures);
        $display("stuck_missed = %0d", stuck_missed);
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("pgm_high_ns = %0d", pgm_high < 0.0 ? 0 : int'($floor(pgm_high)));
        $display("limiter_wait_ns = %0d", limiter_wait < 0.0 ? 0 : int'($floor(limiter_wait)));
        $finish;
    end

    // The last case ends long before this count, and stopping here prints no figure lines,
    // so a run that hangs fails its bench.
    initial begin
        int limit;

        limit = case_cycles(FULL) + CASE_COUNT * case_cycles(SHORT);
        repeat (limit) @(posedge CLK);
        $display("sequencer_tb: stopped after %0d cycles", limit);
        $finish;
    end

endmodule
