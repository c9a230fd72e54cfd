`timescale 1ns / 1fs

module lacetank_logic_harness;

    logic        clk_half = 1'b0;
    logic        div = 1'b0;
    logic        rst_n = 1'b1;
    logic        standby = 1'b0;
    logic [1:0]  res;
    logic [1:0]  pol;
    logic [3:0]  reg_addr = 4'd0;
    logic [7:0]  reg_wdata = 8'd0;
    logic        reg_we = 1'b0;
    logic [7:0]  reg_rdata;
    logic        lock, ref_lost, standby_ack;
    logic [6:0]  coarse;
    logic [62:0] fine;
    logic        dither;
    logic        en_squarer, bias_low_power, en_osc, en_div, en_buf, en_pulse, en_comp, en_share;

    // reference period, divider half period and squarer restart in ns, set by the testbench
    real         reference_period = 6.4;
    real         div_half = 3.2;
    real         squarer_restart = 0.0;
    real         squarer_on_at = 0.0;
    bit          reference_on = 1'b1;

    logic [3:0]  decisions = 4'd0;
    logic [6:0]  units;
    logic        thermometer;
    logic [7:0]  enables;

    assign {pol[1], pol[0], res[1], res[0]} = decisions;
    assign units = 7'($countones(fine)) + {6'b0, dither};
    assign thermometer = (fine & (fine + 63'd1)) == '0;
    assign enables = {en_squarer, bias_low_power, en_osc, en_div, en_buf, en_pulse, en_comp, en_share};

    lacetank_logic dut (.*);

    always @(posedge en_squarer)
        squarer_on_at = $realtime;

    // each phase of clk_half is one reference period, and the squarer gives
    // no edge until it has restarted
    always begin
        #(reference_period);
        if (reference_on && en_squarer && $realtime - squarer_on_at >= squarer_restart)
            clk_half = ~clk_half;
    end

    always begin
        #(div_half);
        if (en_osc && en_div)
            div = ~div;
    end

endmodule
