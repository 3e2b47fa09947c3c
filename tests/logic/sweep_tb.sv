// ------------------------------------------------------------------------------
// sweep_tb.sv  --  lock held through a slow fb phase sweep
// ------------------------------------------------------------------------------
`timescale 1ns/1ps

module sweep_tb;

    localparam int PERIOD_PS  = 4000;
    localparam int HIGH_PS    = 2000;
    localparam int FIRST_PS   = 2000;
    localparam int SWING_PS   = 100;
    localparam int STEP_HOLD  = 2;
    localparam int LOCK_LIMIT = 8000;
    localparam int SETTLE     = 64;
    localparam int RATIO      = 3;

    logic       ref_clk   = 1'b0;
    logic       rst_n     = 1'b0;
    logic       fb        = 1'b0;
    logic       vlow      = 1'b0;
    logic       vhigh     = 1'b0;
    logic       req       = 1'b0;
    logic [2:0] ratio     = 3'(RATIO);
    logic       fast_mode = 1'b1;
    logic       we        = 1'b0;
    logic [3:0] addr      = 4'd0;
    logic [7:0] wdata     = 8'd0;

    logic [3:0] band;
    logic [2:0] p;
    logic       load;
    logic       pc_en;
    logic       cp_en;
    logic       vset;
    logic       bias_fast;
    logic       clk_en;
    logic       lock;
    logic       lol;
    logic       busy;
    logic       cal_fail;
    logic [7:0] rdata;

    int         offset_ps  = 0;
    int         lock_rises = 0;
    string      failure    = "";

    always #2.0 ref_clk = ~ref_clk;

    lasova_ctrl dut (
        .\ref      (ref_clk),
        .rst_n     (rst_n),
        .fb        (fb),
        .vlow      (vlow),
        .vhigh     (vhigh),
        .req       (req),
        .ratio     (ratio),
        .fast_mode (fast_mode),
        .we        (we),
        .addr      (addr),
        .wdata     (wdata),
        .band      (band),
        .p         (p),
        .load      (load),
        .pc_en     (pc_en),
        .cp_en     (cp_en),
        .vset      (vset),
        .bias_fast (bias_fast),
        .clk_en    (clk_en),
        .lock      (lock),
        .lol       (lol),
        .busy      (busy),
        .cal_fail  (cal_fail),
        .rdata     (rdata)
    );

    // ------------------------------------------------------------------------------
    // Feedback at the reference frequency
    // ------------------------------------------------------------------------------
    // fb rises offset_ps after each rising edge of ref. The offset is read once a
    // cycle, at the falling edge of fb, so each ref cycle gets exactly one fb edge.
    initial begin
        int applied;
        int next;
        applied = offset_ps;
        #((FIRST_PS + applied) * 1ps);
        forever begin
            fb = 1'b1;
            #(HIGH_PS * 1ps);
            fb   = 1'b0;
            next = offset_ps;
            #((PERIOD_PS - HIGH_PS + next - applied) * 1ps);
            applied = next;
        end
    end

    // ------------------------------------------------------------------------------
    // Lock watch
    // ------------------------------------------------------------------------------
    logic [6:0] held    = '0;
    logic       holding = 1'b0;

    always @(posedge lock)
        lock_rises++;

    // Lock and the divider program must hold from lock to the end of the sweep.
    // holding changes at rising edges of ref only, clear of this check.
    always @(negedge ref_clk) begin
        if (holding) begin
            if (!lock || lol)
                fail($sformatf("lock dropped at offset %0d ps", offset_ps));
            if (!clk_en || busy || cal_fail)
                fail($sformatf("clk_en %b busy %b cal_fail %b at offset %0d ps", clk_en, busy, cal_fail, offset_ps));
            if ({p, band} != held)
                fail($sformatf("p and band moved to %0d and %0d at offset %0d ps", p, band, offset_ps));
        end
    end

    // ------------------------------------------------------------------------------
    // Steps
    // ------------------------------------------------------------------------------
    task automatic fail(input string what);
        if (failure == "")
            failure = $sformatf("%s at %0.3f ns", what, $realtime);
    endtask

    // The register bus is read between ref edges, as rdata is combinational.
    task automatic check_entries();
        for (int r = 0; r < 8; r++) begin
            @(negedge ref_clk);
            addr = 4'(r);
            #0.1;
            if (rdata != 8'hcf)
                fail($sformatf("entry %0d is %02h, expected cf", r, rdata));
        end
        addr = 4'd0;
    endtask

    // Reset, then count the ref cycles until lock.
    task automatic calibrate(input int start_ps, output int cycles);
        rst_n = 1'b0;
        offset_ps = start_ps;
        repeat (5) @(negedge ref_clk);
        lock_rises = 0;
        rst_n      = 1'b1;
        repeat (4) @(negedge ref_clk);
        req        = 1'b1;
        @(negedge ref_clk);
        req        = 1'b0;
        cycles     = 5;
        while (!lock && cycles < LOCK_LIMIT) begin
            @(negedge ref_clk);
            cycles++;
        end
        if (!lock)
            fail($sformatf("no lock within %0d cycles from %0d ps", LOCK_LIMIT, start_ps));
    endtask

    // The offset moves 1 ps every STEP_HOLD cycles from one end to the other.
    task automatic sweep(input int to_ps);
        int direction = to_ps > offset_ps ? 1 : -1;
        while (offset_ps != to_ps) begin
            repeat (STEP_HOLD) @(posedge ref_clk);
            offset_ps += direction;
        end
    endtask

    task automatic run(input int start_ps, output int cycles);
        calibrate(start_ps, cycles);
        @(posedge ref_clk);
        held    = {p, band};
        holding = 1'b1;
        repeat (SETTLE) @(negedge ref_clk);
        if (p != 3'(RATIO) || band != 4'd15)
            fail($sformatf("locked at p %0d band %0d, expected p %0d band 15", p, band, RATIO));
        check_entries();

        sweep(-start_ps);
        sweep(start_ps);
        repeat (SETTLE) @(posedge ref_clk);
        holding = 1'b0;

        if (lock_rises != 1)
            fail($sformatf("lock rose %0d times from %0d ps", lock_rises, start_ps));
    endtask

    // ------------------------------------------------------------------------------
    // Sweeps from either end
    // ------------------------------------------------------------------------------
    initial begin
        int early;
        int late;

        run(-SWING_PS, early);
        run(SWING_PS, late);
        if (early != late)
            fail($sformatf("lock after %0d cycles from -%0d ps but %0d from +%0d ps",
                           early, SWING_PS, late, SWING_PS));

        if (failure == "") begin
            $display("sweep_lock_cycles = %0d", early);
            $display("SWEEP PASS");
            $finish;
        end else begin
            $display("SWEEP FAIL: %s", failure);
            $fatal(1, "sweep failed");
        end
    end

endmodule
