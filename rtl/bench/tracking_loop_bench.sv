`timescale 1ns / 1ps

module tracking_loop_bench;

    localparam real PERIOD = 12.8;

    logic        clk = 1'b0;
    logic        rst_n;
    logic [1:0]  res = 2'bxx;
    logic [1:0]  pol = 2'bxx;
    logic        enable = 1'b0;
    logic        load = 1'b0;
    logic [5:0]  preset_fine = 6'd0;
    logic [3:0]  preset_frac = 4'd0;
    logic [3:0]  run_length = 4'd4;
    logic [62:0] fine;
    logic        dither;
    logic [9:0]  code;

    int failures = 0;
    int seed = 7;
    int unknown_outputs = 0;
    bit watching = 1'b0;

    tracking_loop loop (.*);

    always #(PERIOD / 2) clk = ~clk;

    // outputs must stay known once reset is asserted
    always @(negedge clk)
        if (watching && unknown())
            unknown_outputs++;

    task automatic report(input string name, input bit passed);
        $display("check %s = %s", name, passed ? "pass" : "fail");
        if (!passed)
            failures++;
    endtask

    // reduction xor, because $isunknown in Icarus 13 misreads some wide concatenations
    function automatic bit unknown();
        return ^{fine, dither, code} === 1'bx;
    endfunction

    function automatic int units(input logic [62:0] bank);
        int count = 0;
        for (int k = 0; k < 63; k++)
            count += bank[k];
        return count;
    endfunction

    function automatic bit thermometer_ok(input logic [62:0] bank, input logic [9:0] value);
        return bank == ~({63{1'b1}} << value[9:4]);
    endfunction

    // one clk cycle of decisions, driven away from the rising edge
    task automatic decide(input bit slow0, input bit slow1);
        logic [1:0] polarity;
        polarity = $urandom;
        pol = polarity;
        res = {slow1 ^ polarity[1], slow0 ^ polarity[0]};
        @(negedge clk);
    endtask

    task automatic preset(input int value);
        preset_fine = value[9:4];
        preset_frac = value[3:0];
        load = 1'b1;
        @(negedge clk);
        load = 1'b0;
    endtask

    task automatic run(input bit slow, input int cycles);
        repeat (cycles)
            decide(slow, slow);
    endtask

    initial begin
        bit passed;
        int dither_count;
        int bank_sum;

        void'($urandom(seed));

        // reset with decisions unknown
        rst_n = 1'b1;
        #1;
        rst_n = 1'b0;
        watching = 1'b1;
        #1;
        passed = !unknown() && code == 10'd512
                 && units(fine) == 32 && thermometer_ok(fine, code) && dither == 1'b0;
        repeat (3) @(negedge clk);
        passed &= !unknown() && code == 10'd512;
        rst_n = 1'b1;
        repeat (4) @(negedge clk);
        passed &= !unknown() && code == 10'd512;
        report("reset_known", passed);

        // slow decisions lower the code
        res = 2'b00;
        pol = 2'b00;
        run_length = 4'd4;
        preset(640);
        enable = 1'b1;
        run(1'b1, 20);
        passed = code == 10'd630 && thermometer_ok(fine, code);
        run(1'b1, 1);
        passed &= code == 10'd630;
        run(1'b1, 1);
        passed &= code == 10'd629 && units(fine) == 39;
        report("slow_lowers", passed);

        // fast decisions raise the code
        preset(640);
        run(1'b0, 24);
        passed = code == 10'd652 && thermometer_ok(fine, code);
        report("fast_raises", passed);

        // two steps a cycle at run length 1
        run_length = 4'd1;
        preset(640);
        run(1'b1, 5);
        passed = code == 10'd630;
        report("run_length_one", passed);

        // broken runs never step
        run_length = 4'd3;
        preset(640);
        repeat (20)
            decide(1'b1, 1'b0);
        passed = code == 10'd640;
        repeat (10) begin
            decide(1'b1, 1'b1);
            decide(1'b0, 1'b0);
        end
        passed &= code == 10'd640;
        report("broken_runs_hold", passed);

        // lane 0 is the older decision
        run_length = 4'd2;
        preset(640);
        decide(1'b0, 1'b1);
        decide(1'b1, 1'b0);
        passed = code == 10'd639;
        report("lane_order", passed);

        // enable low holds the code
        run_length = 4'd1;
        preset(640);
        enable = 1'b0;
        run(1'b1, 10);
        passed = code == 10'd640;
        enable = 1'b1;
        run(1'b1, 1);
        passed &= code == 10'd638;
        report("enable_holds", passed);

        // preset loads on one edge, ahead of tracking
        run_length = 4'd1;
        res = 2'b11;
        pol = 2'b00;
        preset_fine = 6'd17;
        preset_frac = 4'd9;
        load = 1'b1;
        @(posedge clk);
        #0.1;
        passed = code == 10'd281 && units(fine) == 17 && thermometer_ok(fine, code);
        @(negedge clk);
        passed &= code == 10'd281;
        load = 1'b0;
        @(negedge clk);
        passed &= code == 10'd279;
        report("preset_loads", passed);

        // dither averages to the fraction
        enable = 1'b0;
        passed = 1'b1;
        for (int value = 16 * 20; value < 16 * 21; value++) begin
            preset(value);
            dither_count = 0;
            bank_sum = 0;
            repeat (16) begin
                dither_count += dither;
                bank_sum += 16 * units(fine) + 16 * dither;
                @(negedge clk);
            end
            passed &= dither_count == value % 16 && bank_sum == 16 * value
                      && thermometer_ok(fine, value[9:0]);
        end
        report("dither_average", passed);

        // saturation at both ends
        enable = 1'b1;
        run_length = 4'd1;
        preset(1);
        run(1'b1, 8);
        passed = code == 10'd0 && fine == '0 && dither == 1'b0;
        run(1'b0, 1);
        passed &= code == 10'd2;
        report("saturates_low", passed);

        preset(1022);
        run(1'b0, 8);
        passed = code == 10'd1023 && fine == {63{1'b1}};
        run(1'b1, 1);
        passed &= code == 10'd1021;
        report("saturates_high", passed);

        // asynchronous reset mid-cycle
        preset(100);
        #(PERIOD / 4);
        rst_n = 1'b0;
        #0.1;
        passed = code == 10'd512 && units(fine) == 32 && dither == 1'b0;
        @(negedge clk);
        passed &= code == 10'd512;
        rst_n = 1'b1;
        report("reset_asynchronous", passed);

        report("outputs_known", unknown_outputs == 0);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
