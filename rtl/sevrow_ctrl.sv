`timescale 1ns/1ps

module sevrow_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,
    input  logic [15:0] dout,
    output logic        cal,
    output logic [4:0]  ca,
    output logic [2:0]  tap,
    output logic        ready,
    output logic        fault
);

    localparam logic [15:0] WORD_EVEN = 16'hAAAA;
    localparam logic [15:0] WORD_ODD  = 16'h5555;

    logic [1:0] step;
    logic       restart;
    logic       hold;
    logic       match;

    // check words 30 and 31
    assign ca    = {4'b1111, step[0]};
    assign match = dout == (step[0] ? WORD_ODD : WORD_EVEN);

    // restart flag
    // The clock is stopped in power-down, so pd sets this flag asynchronously. The first falling
    // edge after pd falls clears it and relaunches word 30 without comparing the lost read.
    assign hold = pd | ~rst_n;

    always_ff @(negedge clk or posedge hold)
        if (hold) restart <= 1'b1;
        else      restart <= 1'b0;

    // tap search
    // The reset state equals a relaunch of word 30, so a reset release close to a falling edge
    // only shifts calibration by one cycle and needs no synchronizer. An unknown DOUT counts as
    // a mismatch.
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            cal   <= 1'b1;
            tap   <= 3'd0;
            step  <= 2'd0;
            ready <= 1'b0;
            fault <= 1'b0;
        end else if (cal && !pd) begin
            if (restart) begin
                step <= 2'd0;
            end else if (match && step != 2'd3) begin
                step <= step + 2'd1;
            end else if (match) begin
                step <= 2'd0;
                cal  <= 1'b0;
                if (tap == 3'd7) fault <= 1'b1;
                else begin
                    tap   <= tap + 3'd1;
                    ready <= 1'b1;
                end
            end else begin
                step <= 2'd0;
                if (tap == 3'd7) begin
                    cal   <= 1'b0;
                    fault <= 1'b1;
                end else
                    tap <= tap + 3'd1;
            end
        end

endmodule
