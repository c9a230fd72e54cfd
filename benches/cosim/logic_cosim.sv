`timescale 1ps / 1ps

module logic_cosim (
    input  logic [0:28] inputs,
    output logic [0:31] fine_low,
    output logic [0:31] fine_high,
    output logic [0:21] status
);

    logic        clk_half, div, rst_n, standby, start, force_pin, track_pin, image_pin;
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
    assign image_pin = inputs[28];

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

    // preset image
    // With image set and rst_n low, the logic holds the state that a
    // controller's writes of force, track and both codes leave, with sharing
    // still off so that the first edge turns it on while clk is low. The
    // clk_half domain then leaves reset together with rst_n.
    logic [9:0]  preset_code;
    logic [14:0] gear_image;
    logic [62:0] fine_image;
    logic        image;

    assign preset_code = {preset_fine, preset_fraction};
    assign gear_image = {preset_code, 5'b0};
    assign fine_image = ~({63{1'b1}} << preset_fine);

    always @(rst_n or image_pin or track_pin or preset_coarse or preset_code or start)
        if (!rst_n && image_pin) begin
            image = 1'b1;
            force logic_top.force_bit = 1'b1;
            force logic_top.track_bit = track_pin;
            force logic_top.state = logic_top.FORCED;
            force logic_top.coarse = preset_coarse;
            force logic_top.coarse_pending = preset_coarse;
            force logic_top.code_pending = preset_code;
            force logic_top.load_pending = 1'b1;
            force logic_top.gear.state = gear_image;
            force logic_top.gear.fine = fine_image;
            force logic_top.en_osc_held = 1'b1;
            force logic_top.en_div = 1'b1;
            force logic_top.en_buf = 1'b1;
            force logic_top.en_pulse = 1'b1;
            force logic_top.en_comp = 1'b1;
            force start_last = start;
            force force_last = 1'b1;
            force track_last = track_pin;
        end else if (image) begin
            // released variables keep the image until the logic next assigns them
            image = 1'b0;
            logic_top.half_reset.first = 1'b1;
            logic_top.half_reset.rst_sync_n = 1'b1;
            release logic_top.force_bit;
            release logic_top.track_bit;
            release logic_top.state;
            release logic_top.coarse;
            release logic_top.coarse_pending;
            release logic_top.code_pending;
            release logic_top.load_pending;
            release logic_top.gear.state;
            release logic_top.gear.fine;
            release logic_top.en_osc_held;
            release logic_top.en_div;
            release logic_top.en_buf;
            release logic_top.en_pulse;
            release logic_top.en_comp;
            release start_last;
            release force_last;
            release track_last;
        end

    // d_cosim outputs zero until its first change, so each output passes an
    // XOR with its image bit in logic.cir, and is sent here XOR the image
    logic [62:0] fine_flip;
    logic [6:0]  coarse_flip;
    logic [10:0] flag_flip;

    assign fine_flip = image_pin ? fine_image : '0;
    assign coarse_flip = image_pin ? preset_coarse : '0;
    // lock, ref_lost, standby_ack, en_squarer, bias_lp, en_osc, en_div, en_buf,
    // en_pulse, en_comp, en_share
    assign flag_flip = image_pin ? 11'b00010111110 : '0;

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
            fine_low[k] = fine[k] ^ fine_flip[k];
        for (int k = 0; k < 31; k++)
            fine_high[k] = fine[32 + k] ^ fine_flip[32 + k];
        fine_high[31] = dither;
        for (int k = 0; k < 7; k++)
            status[k] = coarse[k] ^ coarse_flip[k];
        status[7:17] = {lock, ref_lost, standby_ack, en_squarer, bias_low_power, en_osc, en_div,
                        en_buf, en_pulse, en_comp, en_share} ^ flag_flip;
        for (int k = 0; k < 4; k++)
            status[18 + k] = logic_top.state[3 - k];
    end

endmodule
