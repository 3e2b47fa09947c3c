// ------------------------------------------------------------------------------
// regs.sv  --  band codes per ratio, mode bit and register bus
// ------------------------------------------------------------------------------
module regs (
    input  logic       clk,
    input  logic       rst_n,

    // register bus
    input  logic       we,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    output logic [7:0] rdata,

    // sequencer
    input  logic [2:0] sel,
    input  logic       store,
    input  logic [3:0] result,
    input  logic       set_code,
    input  logic [3:0] new_code,
    output logic [7:0] valid,
    output logic [3:0] code,

    // status and readback
    input  logic       lock,
    input  logic       lol,
    input  logic       busy,
    input  logic       cal_fail,
    input  logic       bias_fast,
    input  logic [2:0] p,
    input  logic [3:0] band,
    input  logic       fast_mode,
    output logic       pc_en
);

    logic [3:0] codes   [8];
    logic [3:0] results [8];
    logic [7:0] searched;
    logic       mode;
    logic [4:0] shift;
    logic       refresh;
    logic [7:0] entry;
    logic       unused_wdata;

    // code moved by a signed shift, held within 0..15
    function automatic logic [3:0] moved(input logic [3:0] value, input logic [4:0] offset);
        logic [5:0] sum;
        sum = {2'b00, value} + {offset[4], offset};
        if (sum[5])
            return 4'd0;
        if (sum[4])
            return 4'd15;
        return sum[3:0];
    endfunction

    assign shift = {1'b0, result} - {1'b0, results[sel]};
    assign code  = codes[sel];
    assign pc_en = mode & fast_mode;

    // wdata[6] (searched) is read only and wdata[5:4] are reserved
    assign unused_wdata = ^wdata[6:4];

    // A search that repeats an earlier search of its ratio measures a drift
    // that every ratio shares, so it moves the other searched codes with it.
    // Codes written on the bus stay where they were written.
    assign refresh = store && valid[sel] && searched[sel];

    // ------------------------------------------------------------------------------
    // Storage
    // ------------------------------------------------------------------------------
    for (genvar i = 0; i < 8; i++) begin : g_entry
        logic written;
        logic chosen;

        assign written = we && addr == 4'(i);
        assign chosen  = sel == 3'(i);

        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n) begin
                valid[i]    <= 1'b0;
                searched[i] <= 1'b0;
                codes[i]    <= '0;
                results[i]  <= '0;
            end else if (written) begin
                valid[i]    <= wdata[7];
                searched[i] <= 1'b0;
                codes[i]    <= wdata[3:0];
            end else if (chosen && store) begin
                valid[i]    <= 1'b1;
                searched[i] <= 1'b1;
                codes[i]    <= result;
                results[i]  <= result;
            end else if (chosen && set_code) begin
                codes[i] <= new_code;
            end else if (refresh && valid[i] && searched[i]) begin
                codes[i]   <= moved(codes[i], shift);
                results[i] <= moved(results[i], shift);
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            mode <= 1'b1;
        else if (we && addr == 4'd8)
            mode <= wdata[0];
    end

    // ------------------------------------------------------------------------------
    // Readback
    // ------------------------------------------------------------------------------
    assign entry = {valid[addr[2:0]], searched[addr[2:0]], 2'd0, codes[addr[2:0]]};

    always_comb begin
        case (addr)
            4'd8:    rdata = {7'd0, mode};
            4'd9:    rdata = {3'd0, bias_fast, cal_fail, busy, lol, lock};
            4'd10:   rdata = {1'b0, p, band};
            4'd11:   rdata = {4'd0, results[p]};
            default: rdata = addr < 4'd8 ? entry : 8'd0;
        endcase
    end

endmodule
