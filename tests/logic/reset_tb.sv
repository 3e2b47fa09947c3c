// ------------------------------------------------------------------------------
// reset_tb.sv  --  controller outputs in and after reset
// ------------------------------------------------------------------------------
`timescale 1ns/1ps

module reset_tb;

    localparam int RUN       = 800;
    localparam int HOLD      = 24;
    localparam int CYCLES    = 400;
    localparam int RELEASE   = 2;
    localparam int BIAS_WAIT = 256;
    localparam int BIAS_FAST = 128;

    logic       ref_clk   = 1'b0;
    logic       rst_n;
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

    string      failure = "";
    logic       writing = 1'b0;

    always #2.0 ref_clk = ~ref_clk;
    // fb a little faster than ref, so that every search step passes and the
    // first search stores band 15
    always #1.9 fb = ~fb;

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
    // Checks
    // ------------------------------------------------------------------------------
    task automatic fail(input string what);
        if (failure == "")
            failure = $sformatf("%s at %0.1f ns", what, $realtime);
    endtask

    task automatic expect_value(input string name, input logic [7:0] value, input logic [7:0] expected);
        if (value !== expected)
            fail($sformatf("%s is %b in reset, expected %b", name, value, expected));
    endtask

    task automatic expect_known(input string name, input logic [7:0] value);
        if ($isunknown(value))
            fail($sformatf("%s is %b", name, value));
    endtask

    // register reads in reset
    function automatic logic [7:0] reset_rdata(input logic [3:0] where);
        case (where)
            4'd8:    return 8'h01;
            4'd9:    return 8'h14;
            4'd10:   return 8'h0f;
            default: return 8'h00;
        endcase
    endfunction

    task automatic check_reset;
        expect_value("band", {4'd0, band}, 8'd15);
        expect_value("p", {5'd0, p}, 8'd0);
        expect_value("load", {7'd0, load}, 8'd0);
        expect_value("pc_en", {7'd0, pc_en}, {7'd0, fast_mode});
        expect_value("cp_en", {7'd0, cp_en}, 8'd0);
        expect_value("vset", {7'd0, vset}, 8'd1);
        expect_value("bias_fast", {7'd0, bias_fast}, 8'd1);
        expect_value("clk_en", {7'd0, clk_en}, 8'd0);
        expect_value("lock", {7'd0, lock}, 8'd0);
        expect_value("lol", {7'd0, lol}, 8'd0);
        expect_value("busy", {7'd0, busy}, 8'd1);
        expect_value("cal_fail", {7'd0, cal_fail}, 8'd0);
        expect_value($sformatf("rdata at %0d", addr), rdata, reset_rdata(addr));
    endtask

    task automatic check_known;
        expect_known("band", {4'd0, band});
        expect_known("p", {5'd0, p});
        expect_known("load", {7'd0, load});
        expect_known("pc_en", {7'd0, pc_en});
        expect_known("cp_en", {7'd0, cp_en});
        expect_known("vset", {7'd0, vset});
        expect_known("bias_fast", {7'd0, bias_fast});
        expect_known("clk_en", {7'd0, clk_en});
        expect_known("lock", {7'd0, lock});
        expect_known("lol", {7'd0, lol});
        expect_known("busy", {7'd0, busy});
        expect_known("cal_fail", {7'd0, cal_fail});
        expect_known($sformatf("rdata at %0d", addr), rdata);
    endtask

    // ------------------------------------------------------------------------------
    // Bias wait
    // ------------------------------------------------------------------------------
    // The wait begins as the reset leaves its two flops. bias_fast is high for
    // its first 128 cycles, and the search presents band 8 two cycles after it.
    int released = 0;

    always @(posedge ref_clk or negedge rst_n)
        if (!rst_n)
            released <= 0;
        else
            released <= released + 1;

    task automatic check_wait;
        if (bias_fast !== (released < RELEASE + BIAS_FAST))
            fail($sformatf("bias_fast is %b %0d edges after the release", bias_fast, released));
        if (addr == 4'd9 && rdata[4] !== bias_fast)
            fail($sformatf("status bit 4 is %b with bias_fast %b", rdata[4], bias_fast));
        if (released < RELEASE + BIAS_WAIT + 2 && band !== 4'd15)
            fail($sformatf("band is %0d %0d edges after the release, in the bias wait", band, released));
        if (released == RELEASE + BIAS_WAIT + 2 && band !== 4'd8)
            fail($sformatf("band is %0d as the search starts, expected 8", band));
    endtask

    // Both edges of ref, a quarter cycle late, with addr stepped through every
    // register on the falling edge.
    task automatic cycles(input int count, input bit in_reset);
        repeat (count) begin
            @(posedge ref_clk);
            #1.0;
            if (in_reset) begin
                check_reset();
            end else begin
                check_known();
                check_wait();
            end
            @(negedge ref_clk);
            if (!writing)
                addr = addr + 4'd1;
            #1.0;
            if (in_reset)
                check_reset();
            else
                check_known();
        end
    endtask

    task automatic write(input logic [3:0] where, input logic [7:0] value);
        @(negedge ref_clk);
        writing = 1'b1;
        we      = 1'b1;
        addr    = where;
        wdata   = value;
        @(negedge ref_clk);
        we      = 1'b0;
        writing = 1'b0;
    endtask

    // ------------------------------------------------------------------------------
    // Reset from power-up, and once more mid-run
    // ------------------------------------------------------------------------------
    // rst_n falls from unknown at time 0 so that the flops see an edge.
    initial begin
        rst_n = 1'b0;
        #0.1;
        check_reset();
        cycles(HOLD, 1'b1);
        rst_n = 1'b1;

        // The release passes through two flops, so the first edge after it
        // still sees every output at its reset value.
        @(posedge ref_clk);
        #1.0;
        check_reset();
        cycles(RUN, 1'b0);

        // codes, mode bit and a request that the reset must clear
        write(4'd3, 8'h85);
        write(4'd8, 8'h00);
        req   = 1'b1;
        ratio = 3'd6;
        @(negedge ref_clk);
        req   = 1'b0;

        // asserted and released between ref edges, with a write held on the bus
        #1.3;
        rst_n = 1'b0;
        #0.1;
        check_reset();
        we    = 1'b1;
        wdata = 8'hff;
        cycles(HOLD, 1'b1);
        we    = 1'b0;
        #0.7;
        rst_n = 1'b1;
        @(posedge ref_clk);
        #1.0;
        check_reset();
        cycles(CYCLES, 1'b0);

        if (failure == "") begin
            $display("RESET TEST PASS");
            $finish(0);
        end else begin
            $display("RESET TEST FAIL: %s", failure);
            $fatal(0);
        end
    end

endmodule
