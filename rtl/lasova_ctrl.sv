// ------------------------------------------------------------------------------
// lasova_ctrl.sv  --  lasova PLL controller top level
// ------------------------------------------------------------------------------
module lasova_ctrl (
    input  logic       \ref ,
    input  logic       rst_n,
    input  logic       fb,
    input  logic       vlow,
    input  logic       vhigh,
    input  logic       req,
    input  logic [2:0] ratio,
    input  logic       fast_mode,
    input  logic       we,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    output logic [3:0] band,
    output logic [2:0] p,
    output logic       load,
    output logic       pc_en,
    output logic       cp_en,
    output logic       vset,
    output logic       bias_fast,
    output logic       clk_en,
    output logic       lock,
    output logic       lol,
    output logic       busy,
    output logic       cal_fail,
    output logic [7:0] rdata
);

    // ref is a SystemVerilog keyword, so the port keeps an escaped name and
    // everything below uses clk.
    logic       clk;
    logic [1:0] reset_sync;
    logic       reset_n;
    logic       vlow_q;
    logic       vhigh_q;

    logic [7:0] edges;
    logic       search_start;
    logic [3:0] search_trial;
    logic       search_present;
    logic       search_done;
    logic [3:0] search_result;
    logic       search_silent;
    logic       clear;
    logic       restart;
    logic       loss;
    logic       dropping;
    logic       window_end;
    logic [7:0] valid;
    logic [3:0] code;
    logic [2:0] ratio_now;
    logic       store;
    logic       set_code;
    logic [3:0] new_code;

    assign clk = \ref ;

    // reset synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // window comparators
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            vlow_q  <= 1'b0;
            vhigh_q <= 1'b0;
        end else begin
            vlow_q  <= vlow;
            vhigh_q <= vhigh;
        end
    end

    // ------------------------------------------------------------------------------
    // Blocks
    // ------------------------------------------------------------------------------
    fbcount u_fbcount (
        .clk   (clk),
        .rst_n (reset_n),
        .fb    (fb),
        .edges (edges)
    );

    bandsearch u_bandsearch (
        .clk     (clk),
        .rst_n   (reset_n),
        .start   (search_start),
        .edges   (edges),
        .trial   (search_trial),
        .present (search_present),
        .done    (search_done),
        .result  (search_result),
        .silent  (search_silent)
    );

    lockdet u_lockdet (
        .clk        (clk),
        .rst_n      (reset_n),
        .clear      (clear),
        .restart    (restart),
        .edges      (edges),
        .lock       (lock),
        .lol        (lol),
        .loss       (loss),
        .dropping   (dropping),
        .window_end (window_end)
    );

    regs u_regs (
        .clk       (clk),
        .rst_n     (reset_n),
        .we        (we),
        .addr      (addr),
        .wdata     (wdata),
        .rdata     (rdata),
        .sel       (ratio_now),
        .store     (store),
        .result    (search_result),
        .set_code  (set_code),
        .new_code  (new_code),
        .valid     (valid),
        .code      (code),
        .lock      (lock),
        .lol       (lol),
        .busy      (busy),
        .cal_fail  (cal_fail),
        .bias_fast (bias_fast),
        .p         (p),
        .band      (band),
        .fast_mode (fast_mode),
        .pc_en     (pc_en)
    );

    sequencer u_sequencer (
        .clk            (clk),
        .rst_n          (reset_n),
        .vlow           (vlow_q),
        .vhigh          (vhigh_q),
        .req            (req),
        .ratio          (ratio),
        .search_start   (search_start),
        .search_present (search_present),
        .search_trial   (search_trial),
        .search_done    (search_done),
        .search_silent  (search_silent),
        .lock           (lock),
        .loss           (loss),
        .dropping       (dropping),
        .window_end     (window_end),
        .clear          (clear),
        .restart        (restart),
        .valid          (valid),
        .code           (code),
        .ratio_now      (ratio_now),
        .store          (store),
        .set_code       (set_code),
        .new_code       (new_code),
        .band           (band),
        .p              (p),
        .load           (load),
        .vset           (vset),
        .bias_fast      (bias_fast),
        .cp_en          (cp_en),
        .clk_en         (clk_en),
        .busy           (busy),
        .cal_fail       (cal_fail)
    );

endmodule
