`timescale 1ns / 1ps

module reference_watchdog (
    input  logic div,
    input  logic rst_n,
    input  logic armed,
    input  logic heartbeat,
    output logic lost
);

    logic       armed_sync, beat_sync, beat_last;
    logic [3:0] quiet;
    logic [2:0] returns;

    synchroniser #(.WIDTH(2)) beat_synchroniser (
        .clk(div), .rst_n, .d({armed, heartbeat}), .q({armed_sync, beat_sync}));

    // heartbeat toggles on every clk_half edge, so 15 divider cycles without a
    // toggle mean clk_half has stopped, and lost stays up for 8 toggles after
    // it returns so that the clk_half domain sees it
    always_ff @(posedge div or negedge rst_n)
        if (!rst_n) begin
            beat_last <= 1'b0;
            quiet <= '0;
            returns <= '0;
            lost <= 1'b0;
        end else begin
            beat_last <= beat_sync;
            if (!armed_sync) begin
                quiet <= '0;
                returns <= '0;
                lost <= 1'b0;
            end else if (beat_sync != beat_last) begin
                quiet <= '0;
                if (lost) begin
                    returns <= returns + 3'd1;
                    if (returns == 3'd7)
                        lost <= 1'b0;
                end
            end else if (quiet == 4'd15) begin
                lost <= 1'b1;
                returns <= '0;
            end else
                quiet <= quiet + 4'd1;
        end

endmodule
