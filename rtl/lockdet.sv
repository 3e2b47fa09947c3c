// ------------------------------------------------------------------------------
// lockdet.sv  --  lock and loss-of-lock detector
// ------------------------------------------------------------------------------
module lockdet #(
    parameter int WINDOW       = 16,
    parameter int LOCK_WINDOWS = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clear,
    input  logic       restart,
    input  logic [7:0] edges,
    output logic       lock,
    output logic       lol,
    output logic       loss,
    output logic       dropping,
    output logic       window_end
);

    localparam int TIMER_BITS = $clog2(WINDOW);
    localparam int GOOD_BITS  = $clog2(LOCK_WINDOWS);

    logic                  running;
    logic [TIMER_BITS-1:0] timer;
    logic [7:0]            first;
    logic [GOOD_BITS-1:0]  good;
    logic                  last_plus;
    logic                  last_minus;
    logic [2:0]            sum;

    logic                  tick;
    logic [7:0]            count;
    logic                  exact;
    logic                  plus;
    logic                  minus;
    logic [2:0]            sum_next;
    logic                  lost;

    // Window error
    assign tick     = running && timer == TIMER_BITS'(WINDOW - 1);
    assign count    = edges - first;
    assign exact    = count == 8'(WINDOW);
    assign plus     = count == 8'(WINDOW + 1);
    assign minus    = count == 8'(WINDOW - 1);
    assign sum_next = sum + {minus, minus, plus | minus};
    assign dropping = tick && lock && lost;

    assign lost = !(exact || plus || minus)
               || (plus && last_plus) || (minus && last_minus)
               || sum_next == 3'b010 || sum_next == 3'b110;

    // Windows and lock state
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running    <= 1'b0;
            timer      <= '0;
            first      <= '0;
            good       <= '0;
            last_plus  <= 1'b0;
            last_minus <= 1'b0;
            sum        <= '0;
            lock       <= 1'b0;
            lol        <= 1'b0;
            loss       <= 1'b0;
            window_end <= 1'b0;
        end else if (clear) begin
            running    <= 1'b0;
            good       <= '0;
            lock       <= 1'b0;
            loss       <= 1'b0;
            window_end <= 1'b0;
        end else begin
            window_end <= tick;
            loss       <= dropping;

            if (restart) begin
                running <= 1'b1;
                timer   <= '0;
                first   <= edges;
                good    <= '0;
            end else if (running) begin
                timer <= timer + 1'b1;
                if (tick) begin
                    timer <= '0;
                    first <= edges;
                    if (lock) begin
                        if (lost) begin
                            lock <= 1'b0;
                            lol  <= 1'b1;
                        end else begin
                            sum        <= sum_next;
                            last_plus  <= plus;
                            last_minus <= minus;
                        end
                    end else if (!exact) begin
                        good <= '0;
                    end else if (good == GOOD_BITS'(LOCK_WINDOWS - 1)) begin
                        good       <= '0;
                        lock       <= 1'b1;
                        lol        <= 1'b0;
                        sum        <= '0;
                        last_plus  <= 1'b0;
                        last_minus <= 1'b0;
                    end else begin
                        good <= good + 1'b1;
                    end
                end
            end
        end
    end

endmodule
