`timescale 1ps / 1ps

module logic_cosim (
    input  logic [0:27] inputs,
    output logic [0:31] fine_low,
    output logic [0:31] fine_high,
    output logic [0:21] status
);

    logic        clk_half, div, rst_n, standby, start, force_pin, track_pin;
    logic [1:0]  res, pol;
    logic [6:0]  preset_coarse;
    logic [5:0]  preset_fine;
    logic [3:0]  preset_fraction;
    logic [3:0]  reg_addr;
    logic [7:0]  reg_wdata, reg_rdata;
    logic        reg_we;
    logic        lock, ref_lost, standby_ack;
    logic [6:0]  coarse;
    logic [62:0] fine;
    logic        dither;
    logic        en_squarer, bias_low_power, en_osc, en_div, en_buf, en_pulse, en_comp, en_share;

    assign {clk_half, div, rst_n, standby, res[0], res[1], pol[0], pol[1],
            start, force_pin, track_pin} = inputs[0:10];
    assign preset_coarse = inputs[11:17];
    assign preset_fine = inputs[18:23];
    assign preset_fraction = inputs[24:27];

    lacetank_logic logic_top (.*);

    // Pins stand in for the register port. A rising start or force pin, or a
    // change of track, writes the control register, and a rising force pin
    // then writes the preset codes once the logic is in its forced state.
    logic       start_last, force_last, track_last;
    logic [2:0] writes;

    always_ff @(posedge clk_half or negedge rst_n)
        if (!rst_n) begin
            start_last <= 1'b0;
            force_last <= 1'b0;
            track_last <= 1'b0;
            writes <= '0;
            reg_we <= 1'b0;
            reg_addr <= '0;
            reg_wdata <= '0;
        end else begin
            start_last <= start;
            force_last <= force_pin;
            track_last <= track_pin;
            reg_we <= 1'b0;
            if ((start && !start_last) || force_pin != force_last || track_pin != track_last) begin
                reg_we <= 1'b1;
                reg_addr <= 4'd0;
                reg_wdata <= {4'b0, track_pin, force_pin, 1'b0, start && !start_last};
                writes <= (force_pin && !force_last) ? 3'd3 : 3'd0;
            end else if (writes == 3'd2) begin
                reg_we <= 1'b1;
                reg_addr <= 4'd2;
                reg_wdata <= {1'b0, preset_coarse};
                writes <= writes - 3'd1;
            end else if (writes == 3'd1) begin
                reg_we <= 1'b1;
                reg_addr <= 4'd3;
                reg_wdata <= {2'b0, preset_fine};
                writes <= writes - 3'd1;
            end else if (writes != '0)
                writes <= writes - 3'd1;
        end

    // The fine register takes whole units, so the fraction of the fine preset
    // is forced onto the gear's preset input for as long as the codes are
    // forced. Only the preset loads of the forced state read that input.
    always @(logic_top.state or preset_fraction)
        if (logic_top.state == 4'd10)
            force logic_top.gear.preset_frac = preset_fraction;
        else
            release logic_top.gear.preset_frac;

    // ivlng puts node k of a d_cosim vector on index k of an ascending port,
    // and it carries at most 32 bits a port
    always_comb begin
        for (int k = 0; k < 32; k++)
            fine_low[k] = fine[k];
        for (int k = 0; k < 31; k++)
            fine_high[k] = fine[32 + k];
        fine_high[31] = dither;
        for (int k = 0; k < 7; k++)
            status[k] = coarse[k];
        status[7:17] = {lock, ref_lost, standby_ack, en_squarer, bias_low_power, en_osc, en_div,
                        en_buf, en_pulse, en_comp, en_share};
        for (int k = 0; k < 4; k++)
            status[18 + k] = logic_top.state[3 - k];
    end

endmodule
