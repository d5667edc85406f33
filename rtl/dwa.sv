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
    logic [2:0] ptr;
    logic [2:0] count;
    logic [6:0] run;
    logic [3:0] sum;

    // flash word, taken once the slowest comparator has decided
    always_ff @(posedge clk_flash or posedge pd) begin
        if (pd)
            flash <= 7'd0;
        else
            flash <= therm;
    end

    // ones in the flash word, bubbles included
    always_comb begin
        count = 3'd0;
        for (int i = 0; i < 7; i++)
            count = count + {2'b00, flash[i]};
    end

    // count cells from the pointer, modulo 7
    always_comb begin
        run = 7'(8'hff >> (4'd8 - {1'b0, count}));
        sel = 7'(({run, run} << ptr) >> 7);
    end

    assign sum = {1'b0, ptr} + {1'b0, count};

    // pointer and code move on the falling edge, with the retiming latches
    always_ff @(negedge clk or posedge pd) begin
        if (pd) begin
            ptr  <= 3'd0;
            dout <= 3'd0;
        end else begin
            ptr  <= (sum >= 4'd7) ? 3'(sum - 4'd7) : sum[2:0];
            dout <= count;
        end
    end

endmodule
