// ============================================================================
// tb_dwa_rotation.sv  --  replays the hand-computed DWA rotation on the RTL
// ============================================================================

`timescale 1ns / 1ps

module tb_dwa_rotation;

    localparam int FIELDS = 6;
    localparam int MAX_ROWS = 256;

    logic       clk = 1'b1;
    logic       clk_flash = 1'b0;
    logic       pd = 1'b0;
    logic [6:0] therm = 7'd0;
    logic [6:0] sel;
    logic [2:0] dout;

    logic [7:0] table_words [0:FIELDS * MAX_ROWS - 1];
    string      vectors;
    int         rows;
    int         failures = 0;

    dwa dut (.clk(clk), .clk_flash(clk_flash), .pd(pd), .therm(therm), .sel(sel), .dout(dout));

    task automatic check(string what, int row, logic [7:0] got, logic [7:0] want);
        if (got !== want) begin
            $display("mismatch row %0d %s: got %b, expected %b", row, what, got, want);
            failures++;
        end
    endtask

    initial begin
        if (!$value$plusargs("vectors=%s", vectors) || !$value$plusargs("rows=%d", rows)) begin
            $display("failures = 1");
            $display("missing +vectors or +rows");
            $finish;
        end
        $readmemh(vectors, table_words, 0, FIELDS * rows - 1);

        // reset, then one clock period per row starting on a rising edge
        // pd rises after time 0 because a value set at time 0 gives no edge
        #1 pd = 1'b1;
        #2 pd = 1'b0;
        #7;
        for (int row = 0; row < rows; row++) begin
            clk = 1'b1;
            #1 pd = table_words[FIELDS * row][0];
            therm = table_words[FIELDS * row + 1][6:0];
            #1 clk_flash = 1'b1;
            #2;
            check("pointer", row, {5'd0, dut.pointer}, table_words[FIELDS * row + 2]);
            check("sel", row, {1'b0, sel}, table_words[FIELDS * row + 3]);
            #1 clk = 1'b0;
            clk_flash = 1'b0;
            #2;
            check("next", row, {5'd0, dut.next_pointer}, table_words[FIELDS * row + 4]);
            check("dout", row, {5'd0, dout}, table_words[FIELDS * row + 5]);
            #3;
        end
        $display("cycles = %0d", rows);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
