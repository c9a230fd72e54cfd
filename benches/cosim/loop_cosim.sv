`timescale 1ps / 1ps

module loop_cosim (
    input  logic [0:21] inputs,
    output logic [0:31] fine_low,
    output logic [0:31] fine_high,
    output logic [0:9]  code_word
);

    logic        clk, rst_n, enable, load;
    logic [1:0]  res, pol;
    logic [5:0]  preset_fine;
    logic [3:0]  preset_frac, run_length;
    logic [62:0] fine;
    logic        dither;
    logic [9:0]  code;

    assign {clk, rst_n, res[0], res[1], pol[0], pol[1], enable, load} = inputs[0:7];
    assign {preset_fine, preset_frac} = inputs[8:17];
    assign run_length = inputs[18:21];

    tracking_loop loop (.*);

    // ivlng puts node k of a d_cosim vector on index k of an ascending port,
    // and it carries at most 32 bits a port, so the bank is split in two words
    always_comb begin
        for (int k = 0; k < 32; k++)
            fine_low[k] = fine[k];
        for (int k = 0; k < 31; k++)
            fine_high[k] = fine[32 + k];
        fine_high[31] = dither;
        for (int k = 0; k < 10; k++)
            code_word[k] = code[9 - k];
    end

endmodule
