`timescale 1ns / 1ps

module tracking_loop (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [1:0]  res,
    input  logic [1:0]  pol,
    input  logic        enable,
    input  logic        load,
    input  logic [5:0]  preset_fine,
    input  logic [3:0]  preset_frac,
    input  logic [3:0]  run_length,
    output logic [62:0] fine,
    output logic        dither,
    output logic [9:0]  code
);

    localparam logic [9:0] MIDDLE = 10'd512;
    localparam logic [9:0] TOP = 10'd1023;

    typedef struct packed {
        logic [9:0] code;
        logic [3:0] run_count;
        logic       last_slow;
    } integrator_t;

    integrator_t state, after_older, after_newer, state_next;
    logic [3:0]  accumulator;
    logic [4:0]  accumulator_sum;

    // one decision of the bang-bang integrator
    function automatic integrator_t decide(integrator_t current, logic slow, logic [3:0] length);
        integrator_t next;
        logic [3:0]  run;

        run = (slow == current.last_slow) ? current.run_count + 4'd1 : 4'd1;
        next = current;
        next.last_slow = slow;
        next.run_count = run;

        if (run >= length) begin
            next.run_count = '0;
            if (slow && current.code != '0)
                next.code = current.code - 10'd1;
            else if (!slow && current.code != TOP)
                next.code = current.code + 10'd1;
        end

        // the native yosys frontend takes no return statement
        decide = next;
    endfunction

    assign after_older = decide(state, res[0] ^ pol[0], run_length);
    assign after_newer = decide(after_older, res[1] ^ pol[1], run_length);

    always_comb begin
        state_next = state;
        state_next.run_count = '0;
        if (load) begin
            state_next.code = {preset_fine, preset_frac};
            state_next.last_slow = 1'b0;
        end else if (enable)
            state_next = after_newer;
    end

    // first-order delta-sigma on the fraction
    assign accumulator_sum = {1'b0, accumulator} + {1'b0, state_next.code[3:0]};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state.code <= MIDDLE;
            state.run_count <= '0;
            state.last_slow <= 1'b0;
            accumulator <= '0;
            dither <= 1'b0;
            fine <= ~({63{1'b1}} << MIDDLE[9:4]);
        end else begin
            state <= state_next;
            // a preset restarts the delta-sigma from zero
            accumulator <= load ? state_next.code[3:0] : accumulator_sum[3:0];
            dither <= load ? 1'b0 : accumulator_sum[4];
            fine <= ~({63{1'b1}} << state_next.code[9:4]);
        end
    end

    assign code = state.code;

endmodule
