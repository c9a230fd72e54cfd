`timescale 1ns / 1ps

module lacetank_logic_reset;

    logic        clk_half = 1'b0;
    logic        div = 1'b0;
    logic        rst_n = 1'b1;
    logic        standby = 1'b0;
    logic [1:0]  res = 2'bxx;
    logic [1:0]  pol = 2'bxx;
    logic [3:0]  reg_addr = 4'd0;
    logic [7:0]  reg_wdata = 8'hxx;
    logic        reg_we = 1'b0;
    logic [7:0]  reg_rdata;
    logic        lock, ref_lost, standby_ack;
    logic [6:0]  coarse;
    logic [62:0] fine;
    logic        dither;
    logic        en_squarer, bias_low_power, en_osc, en_div, en_buf, en_pulse, en_comp, en_share;

    bit          clocks = 1'b0;
    int          unknown = 0;
    int          checks = 0;

    lacetank_logic dut (.*);

    always #6.4 if (clocks) clk_half = ~clk_half;
    always #3.17 if (clocks) div = ~div;

    // every output bit, and reg_rdata at every address
    task automatic check();
        logic [89:0] outputs;
        for (int address = 0; address < 16; address++) begin
            reg_addr = address[3:0];
            #0.01;
            outputs = {reg_rdata, lock, ref_lost, standby_ack, coarse, fine, dither, en_squarer,
                       bias_low_power, en_osc, en_div, en_buf, en_pulse, en_comp, en_share};
            for (int k = 0; k < 90; k++)
                if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1)
                    unknown++;
        end
        checks++;
    endtask

    initial begin
        // reset with both clocks stopped
        #5 rst_n = 1'b0;
        #1 check();

        // clocks running under reset
        clocks = 1'b1;
        repeat (6) begin
            @(negedge clk_half);
            check();
        end

        // released, with the comparators' outputs still unknown
        rst_n = 1'b1;
        repeat (40) begin
            @(negedge clk_half);
            check();
        end

        // standby pin with the logic idle
        standby = 1'b1;
        repeat (10) begin
            @(negedge clk_half);
            check();
        end

        $display("checks = %0d", checks);
        $display("reset_unknown = %0d", unknown);
        $finish;
    end

endmodule
