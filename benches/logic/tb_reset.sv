`timescale 1ns/1ps

module tb_reset;

    // rst_n and dout start unknown, as at power-up before the first read
    logic        clk     = 1'b0;
    logic        running = 1'b0;
    logic        rst_n;
    logic        pd      = 1'b0;
    logic [15:0] dout;
    logic        cal;
    logic [4:0]  ca;
    logic [2:0]  tap;
    logic        ready;
    logic        fault;

    logic [10:0] unknown = '0;

    sevrow_ctrl dut (
        .clk   (clk),
        .rst_n (rst_n),
        .pd    (pd),
        .dout  (dout),
        .cal   (cal),
        .ca    (ca),
        .tap   (tap),
        .ready (ready),
        .fault (fault)
    );

    always #25 if (running) clk = ~clk;

    // macro model passing from tap 0
    always @(posedge clk) dout <= #8 (ca[0] ? 16'h5555 : 16'hAAAA);

    task automatic sample;
        logic [10:0] outputs = {cal, ca, tap, ready, fault};

        for (int i = 0; i < 11; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown[i] = 1'b1;
    endtask

    task automatic sample_cycles(input int count);
        repeat (count) begin
            @(negedge clk);
            #1 sample();
            @(posedge clk);
            #1 sample();
        end
    endtask

    initial begin
        // asynchronous reset with the clock stopped
        #1 rst_n = 1'b0;
        #4 sample();

        // reset held over clock edges, then calibration
        running = 1'b1;
        sample_cycles(3);
        @(negedge clk);
        #5 rst_n = 1'b1;
        #1 sample();
        sample_cycles(50);
        if (!ready)
            $display("calibration did not end (ready %b fault %b tap %b)", ready, fault, tap);

        // reset again after calibration, with power-down pulse
        @(negedge clk);
        #5 rst_n = 1'b0;
        #1 sample();
        sample_cycles(2);
        @(negedge clk);
        #5 pd = 1'b1;
        #1 sample();
        @(negedge clk);
        #5 rst_n = 1'b1;
        sample_cycles(2);
        @(negedge clk);
        #5 pd = 1'b0;
        sample_cycles(20);

        $display("reset_unknowns = %0d", $countones(unknown));
        $finish;
    end

endmodule
