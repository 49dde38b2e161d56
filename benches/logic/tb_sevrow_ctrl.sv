`timescale 1ns/1ps

module tb_sevrow_ctrl;

    localparam realtime PERIOD      = 50.0;
    localparam realtime ACCESS      = 8.0;
    localparam realtime HOLD        = 1.0;
    localparam int      CYCLE_LIMIT = 40;

    logic        clk_free = 1'b0;
    logic        gated    = 1'b1;
    logic        rst_n    = 1'b0;
    logic        pd       = 1'b0;
    logic [15:0] dout     = 16'h0000;
    logic        clk;
    logic        cal;
    logic [4:0]  ca;
    logic [2:0]  tap;
    logic        ready;
    logic        fault;

    int    failures = 0;
    string case_name = "start";

    // clock, gated in power-down like the macro clock
    always #(PERIOD / 2) clk_free = ~clk_free;
    assign clk = clk_free & ~(gated & pd);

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

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL %s: %s at %0t ps", case_name, what, $time);
        end
    endtask

    // macro model
    // A read at a tap below first_pass returns its word with one bit flipped, either on every read
    // or, with late set, only on the second read of word 31 at that tap. The first read after
    // power-down is flipped as well, so a controller that compares it moves on a tap.
    int          first_pass = 0;
    bit          late       = 1'b0;
    bit          woke       = 1'b0;
    int          reads      = 0;
    int          odd_reads  = 0;
    logic [2:0]  read_tap_last = 3'd0;
    logic [4:0]  history_addr [0:3];
    logic [2:0]  history_tap  [0:3];

    function automatic logic [15:0] stored(input logic [4:0] addr);
        case (addr)
            5'd30:   return 16'hAAAA;
            5'd31:   return 16'h5555;
            default: return 16'h1234;
        endcase
    endfunction

    always @(posedge pd) woke = 1'b1;

    always @(posedge clk) begin : macro_read
        logic [15:0] word;
        bit          corrupt;

        if (!pd) begin
            if (tap !== read_tap_last) begin
                odd_reads     = 0;
                read_tap_last = tap;
            end
            corrupt = woke || (tap < first_pass && (!late || (ca == 5'd31 && odd_reads == 1)));
            if (ca == 5'd31)
                odd_reads++;
            word = stored(ca);
            if (corrupt)
                word = word ^ (16'h0001 << (reads % 16));
            woke = 1'b0;

            for (int i = 0; i < 3; i++) begin
                history_addr[i] = history_addr[i + 1];
                history_tap[i]  = history_tap[i + 1];
            end
            history_addr[3] = ca;
            history_tap[3]  = tap;
            reads++;

            dout <= #(ACCESS) word;
        end
    end

    // hold of CA, CAL and TAP after the rising edge
    realtime last_rise = -1.0e6;
    int      rises     = 0;

    always @(posedge clk) begin
        last_rise = $realtime;
        rises++;
    end

    always @(cal or ca or tap)
        if ($realtime - last_rise < HOLD)
            check(1'b0, $sformatf("CA, CAL or TAP moved %0.3f ns after a rising edge",
                                  $realtime - last_rise));

    // outputs frozen in power-down
    bit frozen = 1'b0;

    always @(cal or ca or tap or ready or fault)
        if (frozen)
            check(1'b0, "output moved while PD was high");

    // case steps
    task automatic start(input string name, input int pass, input bit late_fail, input bit gate,
                         input bit pd_at_release);
        @(negedge clk_free);
        #5;
        case_name     = name;
        first_pass    = pass;
        late          = late_fail;
        gated         = gate;
        rst_n         = 1'b0;
        pd            = pd_at_release;
        odd_reads     = 0;
        read_tap_last = 3'd0;
        repeat (2) @(negedge clk_free);
        #5 rst_n = 1'b1;
    endtask

    task automatic wait_done(output int cycles);
        int first = rises;

        for (int i = 0; i < 2 * CYCLE_LIMIT && !(ready || fault); i++) begin
            @(negedge clk_free);
            #1;
        end
        cycles = rises - first;
    endtask

    task automatic check_result(input int pass);
        if (pass <= 6)
            check(ready === 1'b1 && fault === 1'b0 && cal === 1'b0 && tap === 3'(pass + 1),
                  $sformatf("ready %b fault %b cal %b tap %0d", ready, fault, cal, tap));
        else
            check(ready === 1'b0 && fault === 1'b1 && cal === 1'b0 && tap === 3'd7,
                  $sformatf("ready %b fault %b cal %b tap %0d", ready, fault, cal, tap));
    endtask

    task automatic check_last_reads(input int pass);
        for (int i = 0; i < 4; i++)
            check(history_addr[i] === 5'(30 + i % 2) && history_tap[i] === 3'(pass),
                  $sformatf("read %0d of the passing tap was word %0d at tap %0d", i,
                            history_addr[i], history_tap[i]));
    endtask

    task automatic check_stopped;
        logic [10:0] held = {cal, ca, tap, ready, fault};

        repeat (4) @(negedge clk_free);
        #1 check({cal, ca, tap, ready, fault} === held, "outputs moved after calibration ended");
    endtask

    // normal calibration
    task automatic normal_case(input int pass, input bit late_fail);
        int cycles;
        int expected;

        start($sformatf("%s failures, first pass at tap %0d", late_fail ? "late" : "early", pass),
              pass, late_fail, 1'b1, 1'b0);
        wait_done(cycles);
        if (pass > 7)
            expected = late_fail ? 33 : 9;
        else
            expected = late_fail ? 4 * pass + 5 : pass + 5;
        check(cycles <= CYCLE_LIMIT, $sformatf("%0d cycles, limit %0d", cycles, CYCLE_LIMIT));
        check(cycles == expected, $sformatf("%0d cycles, expected %0d", cycles, expected));
        check_result(pass);
        if (pass <= 7)
            check_last_reads(pass);
        check_stopped();
    endtask

    // power-down after the launch of one read of the passing tap
    task automatic pd_case(input int read, input bit gate);
        int          launched = -1;
        int          cycles;
        logic [10:0] held;

        start($sformatf("PD during read %0d of tap 2, clock %s", read, gate ? "gated" : "running"),
              2, 1'b0, gate, 1'b0);
        for (int i = 0; i < 2 * CYCLE_LIMIT && launched < read; i++) begin
            @(negedge clk_free);
            #1;
            if (cal && tap == 3'd2)
                launched++;
        end
        check(launched == read, "read never launched");

        #4 pd = 1'b1;
        held   = {cal, ca, tap, ready, fault};
        frozen = 1'b1;
        repeat (4) @(negedge clk_free);
        #2 check({cal, ca, tap, ready, fault} === held, "outputs differ after power-down");
        frozen = 1'b0;
        pd     = 1'b0;

        wait_done(cycles);
        check(cycles == 5, $sformatf("%0d cycles after PD fell, expected 5", cycles));
        check_result(2);
        check_last_reads(2);
        check_stopped();
    endtask

    // reset released while PD is high
    task automatic reset_in_pd_case(input bit gate);
        int cycles;

        start($sformatf("reset released with PD high, clock %s", gate ? "gated" : "running"),
              2, 1'b0, gate, 1'b1);
        frozen = 1'b1;
        repeat (6) @(negedge clk_free);
        #2 check(cal === 1'b1 && ca === 5'd30 && tap === 3'd0 && ready === 1'b0 && fault === 1'b0,
                 "not in the reset state while PD was high");
        frozen = 1'b0;
        pd     = 1'b0;

        wait_done(cycles);
        check(cycles == 7, $sformatf("%0d cycles after PD fell, expected 7", cycles));
        check_result(2);
        check_last_reads(2);
        check_stopped();
    endtask

    initial begin
        for (int pass = 0; pass <= 8; pass++) begin
            normal_case(pass, 1'b0);
            normal_case(pass, 1'b1);
        end

        for (int gate = 1; gate >= 0; gate--) begin
            for (int read = 0; read < 4; read++)
                pd_case(read, gate[0]);
            reset_in_pd_case(gate[0]);
        end

        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #1ms;
        check(1'b0, "bench did not finish");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
