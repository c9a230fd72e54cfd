`timescale 1ns / 1ps

module standby_exit_bench;

    logic        clk_half = 1'b0;
    logic        div = 1'b0;
    logic        rst_n = 1'b1;
    logic        standby = 1'b0;
    logic [1:0]  res = 2'b00;
    logic [1:0]  pol = 2'b00;
    logic [3:0]  reg_addr = 4'd0;
    logic [7:0]  reg_wdata = 8'd0;
    logic        reg_we = 1'b0;
    logic [7:0]  reg_rdata;
    logic        lock, ref_lost, standby_ack;
    logic [6:0]  coarse;
    logic [62:0] fine;
    logic        dither;
    logic        en_squarer, bias_low_power, en_osc, en_div, en_buf, en_pulse, en_comp, en_share;

    // the squarer gives no edge until it has restarted
    localparam real RESTART = 40.0;

    int          failures = 0;
    real         squarer_on_at = 0.0;
    bit          watching = 1'b0;
    int          drops = 0;

    lacetank_logic dut (.*);

    localparam logic [3:0] STATE_SLEEP = 4'd8;
    localparam logic [3:0] STATE_ACQUIRE = 4'd5;

    always @(posedge en_squarer)
        squarer_on_at = $realtime;

    always begin
        #6.4;
        if (en_squarer && $realtime - squarer_on_at >= RESTART)
            clk_half = ~clk_half;
    end

    always #3.2 if (en_osc && en_div) div = ~div;

    // any fall of en_osc while it must stay up
    always @(negedge en_osc)
        if (watching)
            drops++;

    task automatic report(input string name, input bit passed);
        $display("check %s = %s", name, passed ? "pass" : "fail");
        if (!passed)
            failures++;
    endtask

    task automatic write(input logic [3:0] address, input logic [7:0] value);
        @(negedge clk_half);
        reg_addr = address;
        reg_wdata = value;
        reg_we = 1'b1;
        @(negedge clk_half);
        reg_we = 1'b0;
    endtask

    task automatic reset();
        rst_n = 1'b0;
        #30 rst_n = 1'b1;
        repeat (4) @(negedge clk_half);
    endtask

    // a started loop with its codes forced and released, which leaves it calibrated
    task automatic calibrate();
        write(4'd0, 8'h01);
        write(4'd0, 8'h04);
        write(4'd0, 8'h00);
        repeat (4) @(negedge clk_half);
    endtask

    task automatic sleep_on_pin();
        standby = 1'b1;
        wait (standby_ack === 1'b1);
        #200;
    endtask

    initial begin
        reset();

        // a loop that was never started wakes with the oscillator off
        sleep_on_pin();
        report("asleep_off", en_osc === 1'b0 && dut.state == STATE_SLEEP);
        standby = 1'b0;
        #1 report("idle_stays_off", en_osc === 1'b0);
        #300 report("idle_wakes_off", en_osc === 1'b0 && en_squarer === 1'b1);

        // a calibrated loop starts its oscillator with the pin, before clk_half returns
        calibrate();
        report("running", en_osc === 1'b1 && dut.state == STATE_ACQUIRE);
        sleep_on_pin();
        report("asleep", en_osc === 1'b0 && en_squarer === 1'b0 && bias_low_power === 1'b1);
        watching = 1'b1;
        standby = 1'b0;
        #1 report("pin_starts_oscillator", en_osc === 1'b1 && dut.state == STATE_SLEEP);
        wait (dut.state == STATE_ACQUIRE);
        repeat (4) @(negedge clk_half);
        watching = 1'b0;
        report("relock_without_wake_wait", dut.state == STATE_ACQUIRE && dut.quick === 1'b1);
        report("oscillator_held", drops == 0 && en_osc === 1'b1 && dut.dormant === 1'b0);

        // standby by the register alone leaves the pin low and the oscillator off
        drops = 0;
        write(4'd0, 8'h02);
        wait (standby_ack === 1'b1);
        repeat (4) @(negedge clk_half);
        report("register_sleep_off", en_osc === 1'b0 && dut.state == STATE_SLEEP);
        watching = 1'b1;
        write(4'd0, 8'h00);
        #1 report("register_wake_on", en_osc === 1'b1);
        wait (dut.state == STATE_ACQUIRE);
        repeat (4) @(negedge clk_half);
        watching = 1'b0;
        report("register_wake_held", drops == 0 && en_osc === 1'b1);

        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #20000;
        $display("failures = timeout");
        $finish;
    end

endmodule
