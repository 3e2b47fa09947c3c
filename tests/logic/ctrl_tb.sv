// ------------------------------------------------------------------------------
// ctrl_tb.sv  --  directed controller test with a behavioural loop
// ------------------------------------------------------------------------------
`timescale 1ns/1ps

module ctrl_tb;

    // loop model, frequencies in GHz
    localparam real FASTEST  = 7.12;
    localparam real PITCH    = 0.25;
    localparam real GAIN     = 2.0;
    localparam real VDD      = 0.7;
    localparam real VMID     = 0.35;

    logic       ref_clk   = 1'b0;
    logic       rst_n     = 1'b0;
    logic       fb        = 1'b0;
    logic       vlow      = 1'b0;
    logic       vhigh     = 1'b0;
    logic       req       = 1'b0;
    logic [2:0] ratio     = 3'd3;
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

    real        offset  = 0.0;
    logic       glitch  = 1'b0;
    logic       silent  = 1'b0;
    int         errors  = 0;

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
    // Divider and oscillator
    // ------------------------------------------------------------------------------
    real        clk_en_fell = -100.0;
    logic [3:0] div_band  = 4'd15;
    logic [2:0] div_p     = 3'd0;
    logic [1:0] load_sync = 2'b00;
    logic       load_seen = 1'b0;

    always @(posedge ref_clk)
        load_sync <= {load_sync[0], load};

    function automatic real target();
        return 0.25 * (14 + 2 * div_p);
    endfunction

    function automatic real band_frequency();
        return FASTEST - PITCH * div_band + offset;
    endfunction

    function automatic real vctl();
        real error;
        if (vset)
            return VMID;
        error = target() - band_frequency();
        if (error > GAIN * VMID)
            return VDD;
        if (error < -GAIN * VMID)
            return 0.0;
        return VMID + error / GAIN;
    endfunction

    function automatic bit in_lock();
        return cp_en && !glitch && vctl() > 0.0 && vctl() < VDD;
    endfunction

    // A new band or p must reach the divider a ref cycle or more after clk_en falls.
    task automatic terminal_count();
        if (load_sync[1] != load_seen) begin
            if ({band, p} != {div_band, div_p} && (clk_en || $realtime - clk_en_fell < 4.0))
                fail("band or p reached the divider with clk_en high or just fallen");
            load_seen = load_sync[1];
            div_band  = band;
            div_p     = p;
        end
    endtask

    always @(posedge ref_clk) begin
        vlow  <= vctl() < 0.375 * VDD;
        vhigh <= vctl() > 0.625 * VDD;
    end

    // The locked loop puts fb 300 ps after ref; otherwise fb runs free.
    always begin
        real frequency;
        real half;
        if (silent) begin
            fb = 1'b0;
            @(posedge ref_clk);
        end else if (in_lock()) begin
            @(posedge ref_clk);
            #0.3 fb = 1'b1;
            terminal_count();
            #2.0 fb = 1'b0;
        end else begin
            frequency = band_frequency() + (glitch ? GAIN * VMID : 0.0);
            half      = (14 + 2 * div_p) / (2.0 * frequency);
            fb = 1'b1;
            terminal_count();
            #(half) fb = 1'b0;
            #(half);
        end
    end

    // ------------------------------------------------------------------------------
    // Divider program rules
    // ------------------------------------------------------------------------------
    logic [6:0] last_program = {3'd0, 4'd15};
    logic       last_load    = 1'b0;
    logic       last_clk_en  = 1'b0;
    logic       changed      = 1'b0;

    always @(posedge ref_clk) begin
        #0.1;
        if (rst_n) begin
            if ({p, band} != last_program && load != last_load)
                fail("band or p changed with the load toggle");
            if ({p, band} != last_program && last_clk_en)
                fail("band or p changed with clk_en high");
            if (changed && load == last_load)
                fail("no load toggle after a band or p change");
        end
        changed      = {p, band} != last_program;
        last_program = {p, band};
        last_load    = load;
        last_clk_en  = clk_en;
    end

    // ------------------------------------------------------------------------------
    // Clock enable and bias wait
    // ------------------------------------------------------------------------------
    // clk_en is high only with lock, so it falls at the edge where lock falls,
    // and busy is its complement. bias_fast is high in reset and for the first
    // 128 cycles of the bias wait, which begins as the reset leaves its two
    // flops. rst_n is released between edges.
    int released = 0;

    always @(posedge ref_clk or negedge rst_n)
        if (!rst_n)
            released <= 0;
        else
            released <= released + 1;

    always @(posedge ref_clk) begin
        #0.1;
        if (clk_en && !lock)
            fail("clk_en high with lock low");
        if (busy == clk_en)
            fail($sformatf("busy and clk_en both %b", busy));
        if (bias_fast !== (released < 2 + 128))
            fail($sformatf("bias_fast is %b %0d edges after the release", bias_fast, released));
    end

    // ------------------------------------------------------------------------------
    // Band changes of a running loop
    // ------------------------------------------------------------------------------
    logic       watch      = 1'b0;
    int         lock_rises = 0;

    always @(negedge clk_en)
        clk_en_fell = $realtime;

    always @(posedge lock)
        lock_rises++;

    // a request held back by a search, 8 when none is
    logic [3:0] held = 4'd8;

    always @(posedge clk_en)
        if (held != 4'd8 && {1'b0, p} != held)
            fail($sformatf("clk_en rose at ratio %0d with the request for %0d pending", p, held));

    always @(posedge vset)
        if (watch)
            fail("vset high in a band change of a running loop");

    always @(negedge cp_en)
        if (watch)
            fail("cp_en low in a band change of a running loop");

    // ------------------------------------------------------------------------------
    // Steps
    // ------------------------------------------------------------------------------
    task automatic fail(input string what);
        errors++;
        $display("ERROR at %0.1f ns: %s", $realtime, what);
    endtask

    task automatic expect_equal(input string what, input int value, input int expected);
        if (value != expected)
            fail($sformatf("%s is %0d, expected %0d", what, value, expected));
    endtask

    task automatic read(input logic [3:0] where, output logic [7:0] value);
        @(negedge ref_clk);
        addr  = where;
        #0.1;
        value = rdata;
    endtask

    task automatic wait_locked(input int cycles);
        int waited = 0;
        while (!clk_en && waited < cycles) begin
            @(posedge ref_clk);
            waited++;
        end
        if (!clk_en)
            fail("no lock");
    endtask

    task automatic check_entry(input int index, input int code, input int result, input bit searched = 1'b1);
        logic [7:0] value;
        read(4'(index), value);
        expect_equal($sformatf("entry %0d", index), value, {1'b1, searched, 2'd0, 4'(code)});
        if (p == 3'(index)) begin
            read(4'd11, value);
            expect_equal($sformatf("search result %0d", index), value, result);
        end
    endtask

    task automatic request(input logic [2:0] value);
        @(negedge ref_clk);
        req   = 1'b1;
        ratio = value;
        @(negedge ref_clk);
        req   = 1'b0;
    endtask

    task automatic write(input logic [3:0] where, input logic [7:0] value);
        @(negedge ref_clk);
        we    = 1'b1;
        addr  = where;
        wdata = value;
        @(negedge ref_clk);
        we    = 1'b0;
    endtask

    // A locked loop whose band is about to change: clk_en and lock fall
    // together, and clk_en rises again only with the next lock.
    task automatic expect_retune(input string what, input int cycles, input int new_band);
        int waited = 0;
        int rises;
        while (clk_en && waited < cycles) begin
            @(posedge ref_clk);
            waited++;
        end
        #0.1;
        if (clk_en)
            fail($sformatf("%s: clk_en never fell", what));
        expect_equal($sformatf("lock as clk_en falls in the %s", what), lock, 0);
        rises = lock_rises;
        wait_locked(600);
        expect_equal($sformatf("lock rises before clk_en in the %s", what), lock_rises - rises, 1);
        expect_equal($sformatf("band after the %s", what), band, new_band);
        expect_equal($sformatf("divider band after the %s", what), div_band, new_band);
        expect_equal($sformatf("lol after the %s", what), lol, 0);
    endtask

    // A sequence that stalls ends the run.
    initial begin
        #100000;
        fail("no end within 100 us");
        $display("CTRL TEST FAIL: %0d errors", errors);
        $finish(0);
    end

    initial begin
        logic [7:0] value;
        int         rises;

        // Calibration. Ratio 5 is requested in the bias wait and ratio 3 during
        // the search of ratio 2, and the bus then moves to 6 with no request.
        // Entry 7 is written in the bias wait, before its search, and entry 1
        // after its search.
        repeat (5) @(posedge ref_clk);
        @(negedge ref_clk);
        rst_n = 1'b1;
        repeat (20) @(posedge ref_clk);
        request(3'd5);
        write(4'd7, 8'h86);
        wait (p == 3'd2);
        request(3'd3);
        @(negedge ref_clk);
        ratio = 3'd6;
        wait (p == 3'd4);
        write(4'd1, 8'h8b);
        wait_locked(6000);
        expect_equal("lock rises in calibration", lock_rises, 1);
        for (int r = 0; r < 8; r++)
            if (r == 1)
                check_entry(r, 11, 0, 1'b0);
            else
                check_entry(r, 14 - 2 * r, 14 - 2 * r);
        expect_equal("p", p, 3);
        expect_equal("band", band, 8);
        expect_equal("busy", busy, 0);
        expect_equal("lock", lock, 1);
        repeat (100) @(posedge ref_clk);
        expect_equal("p with the bus at 6", p, 3);
        expect_equal("clk_en with the bus at 6", clk_en, 1);

        // level change to a valid ratio
        request(3'd6);
        repeat (3) @(posedge ref_clk);
        expect_equal("clk_en in a level change", clk_en, 0);
        wait_locked(400);
        expect_equal("p", p, 6);
        expect_equal("band", band, 2);

        // slow drift to vhigh steps the code once, without the preset
        offset = -0.35;
        watch  = 1'b1;
        expect_retune("drift step", 16 * 16 + 20, 1);
        watch  = 1'b0;
        check_entry(6, 1, 2);

        // Loss of lock searches again and moves the other searched codes. The
        // code written to entry 1 stays.
        glitch = 1'b1;
        repeat (40) @(posedge ref_clk);
        glitch = 1'b0;
        expect_equal("lol", lol, 1);
        wait_locked(1000);
        expect_equal("band after search", band, 1);
        expect_equal("lol after relock", lol, 0);
        check_entry(6, 1, 1);
        for (int r = 0; r < 6; r++)
            if (r == 1)
                check_entry(r, 11, 0, 1'b0);
            else
                check_entry(r, 13 - 2 * r, 13 - 2 * r);
        check_entry(7, 0, 0);

        // requests taken while busy leave the last one as the target
        @(negedge ref_clk);
        req   = 1'b1;
        ratio = 3'd1;
        @(negedge ref_clk);
        ratio = 3'd0;
        @(negedge ref_clk);
        req   = 1'b0;
        expect_equal("busy", busy, 1);
        wait_locked(800);
        expect_equal("p after both requests", p, 0);
        expect_equal("band after second request", band, 13);

        // A search that finds band 13 with vctl low, so the lock that follows
        // steps the code to 14 with the loop running.
        offset = -0.15;
        glitch = 1'b1;
        repeat (40) @(posedge ref_clk);
        glitch = 1'b0;
        wait (vset);
        wait (!vset);
        rises = lock_rises;
        wait (lock);
        watch = 1'b1;
        expect_equal("clk_en at the lock after the search", clk_en, 0);
        wait_locked(800);
        watch = 1'b0;
        expect_equal("lock rises after the search", lock_rises - rises, 2);
        expect_equal("band after centring", band, 14);
        expect_equal("divider band after centring", div_band, 14);
        check_entry(0, 14, 13);
        for (int r = 2; r < 6; r++)
            check_entry(r, 13 - 2 * r, 13 - 2 * r);

        // Entry 0 written invalid while its ratio runs on the searched code 14.
        // A drift below the middle half moves neither the entry nor the band.
        write(4'd0, 8'h05);
        offset = 0.10;
        rises  = lock_rises;
        repeat (2 * 16 * 16 + 20) @(posedge ref_clk);
        expect_equal("vlow with entry 0 invalid", vlow, 1);
        expect_equal("lock rises with entry 0 invalid", lock_rises - rises, 0);
        expect_equal("clk_en with entry 0 invalid", clk_en, 1);
        expect_equal("band with entry 0 invalid", band, 14);
        read(4'd0, value);
        expect_equal("entry 0 written invalid", value, 8'h05);

        // A search whose band then cannot lock, with the entry written invalid
        // in the wait for lock: the timeout searches again, where a valid entry
        // would take the neighbour band.
        glitch = 1'b1;
        repeat (40) @(posedge ref_clk);
        glitch = 1'b0;
        wait (vset);
        wait (!vset);
        offset = -0.85;
        write(4'd0, 8'h05);
        wait_locked(3000);
        expect_equal("band after the timeout with entry 0 invalid", band, 11);
        check_entry(0, 11, 11);

        // The same for a loss within 16 windows of the lock after a search.
        write(4'd0, 8'h05);
        offset = -0.8;
        glitch = 1'b1;
        repeat (40) @(posedge ref_clk);
        glitch = 1'b0;
        wait_locked(1000);
        write(4'd0, 8'h05);
        glitch = 1'b1;
        repeat (40) @(posedge ref_clk);
        glitch = 1'b0;
        expect_equal("lol after the early loss", lol, 1);
        wait_locked(1000);
        expect_equal("band after the early loss with entry 0 invalid", band, 11);
        check_entry(0, 11, 11);

        // a write to the present code while locked
        watch = 1'b1;
        write(4'd0, 8'h8c);
        expect_retune("write to the present code", 10, 12);
        watch = 1'b0;
        check_entry(0, 12, 11, 1'b0);

        // mode bit and status
        @(negedge ref_clk);
        we    = 1'b1;
        addr  = 4'd8;
        wdata = 8'd0;
        @(negedge ref_clk);
        we    = 1'b0;
        expect_equal("pc_en", pc_en, 0);
        read(4'd9, value);
        expect_equal("status", value, 8'b0000_0001);

        // A request during the search that follows a loss waits for the lock
        // at the searched ratio, and clk_en stays low until the requested
        // ratio locks.
        glitch = 1'b1;
        repeat (40) @(posedge ref_clk);
        glitch = 1'b0;
        wait (vset);
        rises = lock_rises;
        held  = 4'd2;
        request(3'd2);
        expect_equal("p as the search runs", p, 0);
        wait_locked(2000);
        held  = 4'd8;
        expect_equal("p after the request during the search", p, 2);
        expect_equal("lock rises after the request during the search", lock_rises - rises, 2);

        // A target whose code is cleared during calibration is searched again
        // before the loop closes.
        rst_n  = 1'b0;
        offset = 0.0;
        repeat (5) @(posedge ref_clk);
        @(negedge ref_clk);
        rst_n = 1'b1;
        repeat (20) @(posedge ref_clk);
        request(3'd2);
        wait (p == 3'd3);
        write(4'd2, 8'h00);
        wait_locked(8000);
        expect_equal("p with the target cleared", p, 2);
        expect_equal("band with the target cleared", band, 10);
        check_entry(2, 10, 10);

        // silent fb ends in cal_fail
        rst_n  = 1'b0;
        silent = 1'b1;
        repeat (5) @(posedge ref_clk);
        @(negedge ref_clk);
        rst_n = 1'b1;
        repeat (256 + 4 * 80) @(posedge ref_clk);
        expect_equal("cal_fail", cal_fail, 1);
        expect_equal("outputs in cal_fail", {clk_en, busy, vset, cp_en}, 4'b0110);

        if (errors == 0)
            $display("CTRL TEST PASS");
        else
            $display("CTRL TEST FAIL: %0d errors", errors);
        $finish(0);
    end

endmodule
