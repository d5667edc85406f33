// ============================================================================
// dwa.sv  --  data-weighted averaging of the seven DAC cells
// ============================================================================

module dwa (
    input  logic       clk,
    input  logic       clk_flash,
    input  logic       pd,
    input  logic [6:0] therm,
    output logic [6:0] sel,
    output logic [2:0] dout
);

    logic [6:0] flash;
    logic [2:0] pointer;
    logic [2:0] count;
    logic [3:0] sum;
    logic [2:0] next_pointer;
    logic [6:0] turn1;
    logic [6:0] turn2;

    // flash word and pointer, taken once the slowest comparator has decided
    always_ff @(posedge clk_flash or posedge pd) begin
        if (pd) begin
            flash   <= 7'd0;
            pointer <= 3'd0;
        end else begin
            flash   <= therm;
            pointer <= next_pointer;
        end
    end

    // word rotated left by the pointer, modulo 7
    // The held word itself is turned, so no count lies on the path to sel and
    // a bubble selects the cells of its own bits.
    assign turn1 = pointer[0] ? {flash[5:0], flash[6]}   : flash;
    assign turn2 = pointer[1] ? {turn1[4:0], turn1[6:5]} : turn1;
    assign sel   = pointer[2] ? {turn2[2:0], turn2[6:3]} : turn2;

    // ones in the held word, bubbles included
    always_comb begin
        count = 3'd0;
        for (int i = 0; i < 7; i++)
            count = count + {2'b00, flash[i]};
    end

    // pointer for the next flash word, modulo 7
    assign sum          = {1'b0, pointer} + {1'b0, count};
    assign next_pointer = (sum >= 4'd7) ? 3'(sum - 4'd7) : sum[2:0];

    // output code on the falling edge
    always_ff @(negedge clk or posedge pd) begin
        if (pd)
            dout <= 3'd0;
        else
            dout <= count;
    end

endmodule
