`timescale 1ns / 10ps

module efuse_ctrl_tb;

    logic [2:0] A;
    logic DIN, PGM, MARGIN, RWL, STROBE;
    logic RWLT, RWLC;
    logic [7:0] SBT, SBC, WBT, WBC, PCH, REFT, REFC, SAE, PRE, PVAL, PT, PC;

    // the gate netlist has its buses split into single-bit ports
`ifdef GATE_LEVEL
`define BUS(name) .name``_0(name[0]), .name``_1(name[1]), .name``_2(name[2]), \
    .name``_3(name[3]), .name``_4(name[4]), .name``_5(name[5]), .name``_6(name[6]), \
    .name``_7(name[7])
    efuse_ctrl dut (
        .A_0(A[0]), .A_1(A[1]), .A_2(A[2]),
        .DIN, .PGM, .MARGIN, .RWL, .STROBE, .RWLT, .RWLC,
        `BUS(SBT), `BUS(SBC), `BUS(WBT), `BUS(WBC), `BUS(PCH), `BUS(REFT), `BUS(REFC),
        `BUS(SAE), `BUS(PRE), `BUS(PVAL), `BUS(PT), `BUS(PC)
    );
`else
    efuse_ctrl dut (.*);
`endif

    // The kit's cell models carry no delay, so the output of the last delay cell is
    // forced to RWL delayed by 1 ns. The transistor bench measures the real width.
    logic rwl_late = 1'b0;
    always @(RWL) rwl_late <= #1 RWL;
    initial force dut.rwl_delay_3.X = rwl_late;

    // preset pulse count per column
    int pulses [8];
    for (genvar i = 0; i < 8; i++) begin : count
        always @(posedge PRE[i]) pulses[i]++;
    end

    int passed = 0;
    int failed = 0;

    task automatic check(input string name, input logic [7:0] got, input logic [7:0] want,
                         input string state);
        if (got === want) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s: %s = %b, expected %b", state, name, got, want);
        end
    endtask

    // reference decode
    logic normal, margin_mode;
    logic [7:0] sel, margin_col, prog, read, strong_bl, weak_bl, strong_blb, weak_blb;

    always_comb begin
        normal      = RWL & ~MARGIN & ~PGM;
        margin_mode = RWL & MARGIN & ~PGM;
        for (int i = 0; i < 8; i++) begin
            sel[i]        = (A == i);
            margin_col[i] = margin_mode & sel[i];
            prog[i]       = PGM & ~RWL & sel[i];
            read[i]       = normal | margin_col[i];
            weak_bl[i]    = margin_col[i] & DIN;
            strong_bl[i]  = normal | (margin_col[i] & ~DIN);
            weak_blb[i]   = margin_col[i] & ~DIN;
            strong_blb[i] = normal | (margin_col[i] & DIN);
        end
    end

    logic [97:0] outputs;

    task automatic check_levels(input string state);
        check("RWLT", {7'b0, RWLT}, {7'b0, normal | (margin_mode & DIN)}, state);
        check("RWLC", {7'b0, RWLC}, {7'b0, normal | (margin_mode & ~DIN)}, state);
        check("SBT", SBT, ~strong_bl, state);
        check("WBT", WBT, ~weak_bl, state);
        check("SBC", SBC, ~strong_blb, state);
        check("WBC", WBC, ~weak_blb, state);
        check("REFT", REFT, margin_col & {8{~DIN}}, state);
        check("REFC", REFC, margin_col & {8{DIN}}, state);
        check("PCH", PCH, ~read, state);
        check("SAE", SAE, read & {8{STROBE}}, state);
        check("PRE", PRE, 8'b0, state);
        check("PVAL", PVAL, margin_col & {8{~DIN}}, state);
        check("PT", PT, prog & {8{DIN}}, state);
        check("PC", PC, prog & {8{~DIN}}, state);

        // Icarus 13 reports every concatenation as unknown, so test a copy
        outputs = {RWLT, RWLC, SBT, SBC, WBT, WBC, PCH, REFT, REFC, SAE, PRE, PVAL, PT, PC};
        if ($isunknown(outputs)) begin
            failed++;
            $display("FAIL %s: unknown output", state);
        end else begin
            passed++;
        end
    endtask

    // walk every input combination, raising RWL last so that the pulse is seen
    initial begin
        string state;
        logic [7:0] want_pulses;

        {A, DIN, PGM, MARGIN, RWL, STROBE} = '0;
        #5;
        check_levels("idle");

        for (int code = 0; code < 256; code++) begin
            logic [2:0] address;
            logic din, pgm, margin, rwl, strobe;

            {address, din, pgm, margin, rwl, strobe} = code[7:0];
            state = $sformatf("A=%0d DIN=%b PGM=%b MARGIN=%b RWL=%b STROBE=%b",
                              address, din, pgm, margin, rwl, strobe);

            RWL = 1'b0;
            STROBE = 1'b0;
            #5;
            A = address;
            DIN = din;
            PGM = pgm;
            MARGIN = margin;
            #2;
            for (int i = 0; i < 8; i++) pulses[i] = 0;

            RWL = rwl;
            #0.5;
            if (rwl) begin
                want_pulses = margin ? (8'b1 << address) : 8'hff;
                if (pgm) want_pulses = 8'b0;
                check("PRE during pulse", PRE, want_pulses, state);
            end
            #2.5;
            STROBE = strobe;
            #2;
            check_levels(state);

            for (int i = 0; i < 8; i++) begin
                if (pulses[i] != (rwl ? int'(want_pulses[i]) : 0)) begin
                    failed++;
                    $display("FAIL %s: PRE[%0d] pulsed %0d times", state, i, pulses[i]);
                end else begin
                    passed++;
                end
            end
        end

        RWL = 1'b0;
        STROBE = 1'b0;
        #5;
        check_levels("idle at end");

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1);
        $finish;
    end

endmodule
