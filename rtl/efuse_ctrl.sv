module efuse_ctrl (
    input  logic [2:0] A,
    input  logic       DIN,
    input  logic       PGM,
    input  logic       MARGIN,
    input  logic       RWL,
    input  logic       STROBE,
    output logic       RWLT,
    output logic       RWLC,
    output logic [7:0] SBT,
    output logic [7:0] SBC,
    output logic [7:0] WBT,
    output logic [7:0] WBC,
    output logic [7:0] PCH,
    output logic [7:0] REFT,
    output logic [7:0] REFC,
    output logic [7:0] SAE,
    output logic [7:0] PRE,
    output logic [7:0] PVAL,
    output logic [7:0] PT,
    output logic [7:0] PC
);

    // array modes
    logic normal, margin_mode, margin_true, margin_comp;
    logic program_true, program_comp;
    logic row_true, row_comp;
    logic [7:0] sel;
    logic normal_bus, margin_bus, margin_true_bus, margin_comp_bus;
    logic program_true_bus, program_comp_bus;
    logic [7:0] sel_bus;

    assign normal       = RWL & ~MARGIN & ~PGM;
    assign margin_mode  = RWL & MARGIN & ~PGM;
    assign margin_true  = margin_mode & DIN;
    assign margin_comp  = margin_mode & ~DIN;
    assign program_true = PGM & ~RWL & DIN;
    assign program_comp = PGM & ~RWL & ~DIN;
    assign row_true     = normal | margin_true;
    assign row_comp     = normal | margin_comp;

    for (genvar i = 0; i < 8; i++) begin : decode
        assign sel[i] = (A == i);
    end

    // decode buffers
    // The global nets fan out to up to 32 gate inputs. Left on minimum cells, the slow edge
    // of normal swallowed the preset pulse of a normal read.
    (* keep *) sg13g2_buf_4 normal_buffer       (.X(normal_bus),       .A(normal));
    (* keep *) sg13g2_buf_2 margin_buffer       (.X(margin_bus),       .A(margin_mode));
    (* keep *) sg13g2_buf_4 margin_true_buffer  (.X(margin_true_bus),  .A(margin_true));
    (* keep *) sg13g2_buf_4 margin_comp_buffer  (.X(margin_comp_bus),  .A(margin_comp));
    (* keep *) sg13g2_buf_2 program_true_buffer (.X(program_true_bus), .A(program_true));
    (* keep *) sg13g2_buf_2 program_comp_buffer (.X(program_comp_bus), .A(program_comp));

    for (genvar i = 0; i < 8; i++) begin : select
        (* keep *) sg13g2_buf_2 sel_buffer (.X(sel_bus[i]), .A(sel[i]));
    end

    // row drivers
    (* keep *) sg13g2_buf_8 row_true_driver (.X(RWLT), .A(row_true));
    (* keep *) sg13g2_buf_8 row_comp_driver (.X(RWLC), .A(row_comp));

    // delayed RWL for the preset pulse
    logic [3:0] rwl_delay;

    (* keep *) sg13g2_dlygate4sd3_1 rwl_delay_0 (.X(rwl_delay[0]), .A(RWL));
    (* keep *) sg13g2_dlygate4sd3_1 rwl_delay_1 (.X(rwl_delay[1]), .A(rwl_delay[0]));
    (* keep *) sg13g2_dlygate4sd3_1 rwl_delay_2 (.X(rwl_delay[2]), .A(rwl_delay[1]));
    (* keep *) sg13g2_dlygate4sd3_1 rwl_delay_3 (.X(rwl_delay[3]), .A(rwl_delay[2]));

    // column gates
    // The last gate of every column output is placed by hand in a sized kit cell, so each
    // output has its own driver and synthesis cannot merge REFT with PVAL.
    for (genvar i = 0; i < 8; i++) begin : column
        logic read, read_n, strobe_n;

        (* keep *) sg13g2_nand2_2  wbt_gate  (.Y(WBT[i]),  .A(margin_true_bus), .B(sel_bus[i]));
        (* keep *) sg13g2_nand2_2  wbc_gate  (.Y(WBC[i]),  .A(margin_comp_bus), .B(sel_bus[i]));
        (* keep *) sg13g2_and2_2   reft_gate (.X(REFT[i]), .A(margin_comp_bus), .B(sel_bus[i]));
        (* keep *) sg13g2_and2_2   refc_gate (.X(REFC[i]), .A(margin_true_bus), .B(sel_bus[i]));
        (* keep *) sg13g2_and2_1   pval_gate (.X(PVAL[i]), .A(margin_comp_bus), .B(sel_bus[i]));
        (* keep *) sg13g2_a21oi_2  sbt_gate  (.Y(SBT[i]),  .A1(margin_comp_bus), .A2(sel_bus[i]), .B1(normal_bus));
        (* keep *) sg13g2_a21oi_2  sbc_gate  (.Y(SBC[i]),  .A1(margin_true_bus), .A2(sel_bus[i]), .B1(normal_bus));

        (* keep *) sg13g2_a21oi_1  read_gate (.Y(read_n),  .A1(margin_bus), .A2(sel_bus[i]), .B1(normal_bus));
        (* keep *) sg13g2_inv_1    read_inv  (.Y(read),    .A(read_n));
        (* keep *) sg13g2_inv_2    pch_gate  (.Y(PCH[i]),  .A(read));
        (* keep *) sg13g2_nand2_1  sae_nand  (.Y(strobe_n), .A(STROBE), .B(read));
        (* keep *) sg13g2_inv_4    sae_gate  (.Y(SAE[i]),  .A(strobe_n));
        (* keep *) sg13g2_nor2_2   pre_gate  (.Y(PRE[i]),  .A(read_n), .B(rwl_delay[3]));

        (* keep *) sg13g2_and2_1   pt_gate   (.X(PT[i]),   .A(program_true_bus), .B(sel_bus[i]));
        (* keep *) sg13g2_and2_1   pc_gate   (.X(PC[i]),   .A(program_comp_bus), .B(sel_bus[i]));
    end

endmodule
