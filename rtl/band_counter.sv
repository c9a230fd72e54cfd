`timescale 1ns / 1ps

module band_counter (
    input  logic        div,
    input  logic        rst_n,
    input  logic        window,
    input  logic        every,
    output logic [16:0] count
);

    logic window_sync, every_sync, window_last, half;

    synchroniser #(.WIDTH(2)) window_synchroniser (
        .clk(div), .rst_n, .d({window, every}), .q({window_sync, every_sync}));

    // The counter runs on div and counts on every other edge, which equals the
    // halved divider clock's edges and keeps one clock in this domain. With
    // every high it counts each divider cycle, for twice the resolution.
    always_ff @(posedge div or negedge rst_n)
        if (!rst_n) begin
            window_last <= 1'b0;
            half <= 1'b0;
            count <= '0;
        end else begin
            window_last <= window_sync;
            half <= ~half;
            if (window_sync && !window_last) begin
                count <= '0;
                half <= 1'b1;
            end else if (window_sync && (half || every_sync) && count != '1)
                count <= count + 17'd1;
        end

endmodule
