// ------------------------------------------------------------------------------
// sequencer.sv  --  calibration, loop closing and relock control
// ------------------------------------------------------------------------------
module sequencer #(
    parameter int BIAS_WAIT       = 256,
    parameter int BIAS_FAST       = 128,
    parameter int PRESET          = 8,
    parameter int TIMEOUT         = 1000,
    parameter int MONITOR_WINDOWS = 16,
    parameter int SOON_WINDOWS    = 16
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       vlow,
    input  logic       vhigh,
    input  logic       req,
    input  logic [2:0] ratio,

    // band search
    output logic       search_start,
    input  logic       search_present,
    input  logic [3:0] search_trial,
    input  logic       search_done,
    input  logic       search_silent,

    // lock detector
    input  logic       lock,
    input  logic       loss,
    input  logic       dropping,
    input  logic       window_end,
    output logic       clear,
    output logic       restart,

    // registers
    input  logic [7:0] valid,
    input  logic [3:0] code,
    output logic [2:0] ratio_now,
    output logic       store,
    output logic       set_code,
    output logic [3:0] new_code,

    // divider and loop
    output logic [3:0] band,
    output logic [2:0] p,
    output logic       load,
    output logic       vset,
    output logic       bias_fast,
    output logic       cp_en,
    output logic       clk_en,
    output logic       busy,
    output logic       cal_fail
);

    typedef enum logic [3:0] {BIAS, START, SEARCH, APPLY, PRESETTING, RETUNE, WAIT, LOCKED, FAIL} state_t;
    typedef enum logic [1:0] {SETTLED, BEST, NEIGHBOUR} attempt_t;

    localparam int LONGEST      = BIAS_WAIT > TIMEOUT ? (BIAS_WAIT > PRESET ? BIAS_WAIT : PRESET)
                                                      : (TIMEOUT > PRESET ? TIMEOUT : PRESET);
    localparam int TIMER_BITS   = $clog2(LONGEST);
    localparam int DRIFT_BITS   = $clog2(MONITOR_WINDOWS);
    localparam int WINDOWS_BITS = $clog2(SOON_WINDOWS + 1);

    state_t                  state;
    state_t                  state_next;
    attempt_t                attempt;
    attempt_t                attempt_next;
    logic [2:0]              ratio_next;
    logic [2:0]              target;
    logic [2:0]              pending;
    logic                    calibrating;
    logic                    rewritten;
    logic                    closed;
    logic [TIMER_BITS-1:0]   timer;
    logic                    timer_done;
    logic [WINDOWS_BITS-1:0] windows;
    logic                    soon;
    logic [DRIFT_BITS-1:0]   drift;
    logic                    drift_up;
    logic                    drift_same;
    logic                    drift_due;
    logic                    toggle;
    logic                    retry_ok;
    logic [3:0]              retry_code;
    logic                    centre_ok;
    logic [3:0]              centre_code;
    logic                    nudge_ok;
    logic [3:0]              nudge_code;

    // band one step up or down, with a flag that the step stays within 0..15
    function automatic logic [4:0] step(input logic [3:0] value, input logic up);
        if (up)
            return {value != 4'd15, value + 4'd1};
        return {value != 4'd0, value - 4'd1};
    endfunction

    // ------------------------------------------------------------------------------
    // Timers and window counts
    // ------------------------------------------------------------------------------
    always_comb begin
        case (state)
            BIAS:       timer_done = timer == TIMER_BITS'(BIAS_WAIT - 1);
            PRESETTING: timer_done = timer == TIMER_BITS'(PRESET - 1);
            WAIT:       timer_done = timer == TIMER_BITS'(TIMEOUT - 1);
            default:    timer_done = 1'b0;
        endcase
    end

    assign soon       = windows < WINDOWS_BITS'(SOON_WINDOWS);
    assign drift_same = (vlow && drift_up) || (vhigh && !drift_up);
    assign drift_due  = window_end && drift_same && drift == DRIFT_BITS'(MONITOR_WINDOWS - 1);

    assign {retry_ok, retry_code}   = step(band, vlow || !vhigh);
    assign {centre_ok, centre_code} = step(band, vlow);
    assign {nudge_ok, nudge_code}   = step(band, drift_up);

    // A request in the cycle that lock arrives counts as pending too, so that
    // clk_en does not rise for the ratio that is about to be left.
    assign pending = req ? ratio : target;

    // present code written on the bus while the loop runs
    assign rewritten = valid[ratio_now] && code != band;

    // ------------------------------------------------------------------------------
    // Next state
    // ------------------------------------------------------------------------------
    always_comb begin
        state_next   = state;
        attempt_next = attempt;
        ratio_next   = ratio_now;
        search_start = 1'b0;
        store        = 1'b0;
        set_code     = 1'b0;
        new_code     = band;
        restart      = 1'b0;

        case (state)
            BIAS:
                if (timer_done)
                    state_next = START;

            START: begin
                search_start = 1'b1;
                state_next   = SEARCH;
            end

            SEARCH:
                if (search_done) begin
                    if (search_silent) begin
                        state_next = FAIL;
                    end else begin
                        store        = 1'b1;
                        attempt_next = BEST;
                        if (calibrating && ratio_now != 3'd7) begin
                            ratio_next = ratio_now + 3'd1;
                            state_next = START;
                        // a write during calibration can leave the target without a code
                        end else if (calibrating && target != ratio_now && !valid[target]) begin
                            ratio_next = target;
                            state_next = START;
                        end else begin
                            if (calibrating)
                                ratio_next = target;
                            state_next = APPLY;
                        end
                    end
                end

            APPLY:
                state_next = PRESETTING;

            PRESETTING:
                if (timer_done) begin
                    restart    = 1'b1;
                    state_next = WAIT;
                end

            // A new band for a running loop: no preset, and the lock detector
            // starts again, so that clk_en waits for the next lock.
            RETUNE: begin
                restart    = 1'b1;
                state_next = WAIT;
            end

            // A level change pending at lock starts from here, with clk_en
            // still low.
            WAIT:
                if (lock && pending != ratio_now) begin
                    ratio_next   = pending;
                    attempt_next = SETTLED;
                    if (valid[pending])
                        state_next = APPLY;
                    else
                        state_next = START;
                end else if (rewritten) begin
                    attempt_next = SETTLED;
                    state_next   = RETUNE;
                end else if (lock) begin
                    if (attempt == BEST && (vlow || vhigh) && centre_ok && valid[ratio_now]) begin
                        set_code     = 1'b1;
                        new_code     = centre_code;
                        attempt_next = SETTLED;
                        state_next   = RETUNE;
                    end else begin
                        state_next = LOCKED;
                    end
                end else if (timer_done) begin
                    if (attempt == SETTLED || !valid[ratio_now]) begin
                        state_next = START;
                    end else if (attempt == BEST && retry_ok) begin
                        set_code     = 1'b1;
                        new_code     = retry_code;
                        attempt_next = NEIGHBOUR;
                        state_next   = APPLY;
                    end else begin
                        state_next = FAIL;
                    end
                end

            LOCKED:
                if (loss) begin
                    if (attempt == SETTLED || !soon || !valid[ratio_now]) begin
                        state_next = START;
                    end else if (attempt == BEST && retry_ok) begin
                        set_code     = 1'b1;
                        new_code     = retry_code;
                        attempt_next = NEIGHBOUR;
                        state_next   = APPLY;
                    end else begin
                        state_next = FAIL;
                    end
                end else if (target != ratio_now) begin
                    ratio_next   = target;
                    attempt_next = SETTLED;
                    if (valid[target])
                        state_next = APPLY;
                    else
                        state_next = START;
                end else if (rewritten) begin
                    attempt_next = SETTLED;
                    state_next   = RETUNE;
                end else if (drift_due && nudge_ok && valid[ratio_now]) begin
                    set_code     = 1'b1;
                    new_code     = nudge_code;
                    attempt_next = SETTLED;
                    state_next   = RETUNE;
                end

            // FAIL holds until reset, as does any unused encoding
            default:
                state_next = FAIL;
        endcase
    end

    assign clear  = state_next != WAIT && state_next != LOCKED;
    assign closed = state_next == RETUNE || state_next == WAIT || state_next == LOCKED;

    // ------------------------------------------------------------------------------
    // State and counters
    // ------------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= BIAS;
            attempt     <= SETTLED;
            ratio_now   <= '0;
            target      <= '0;
            calibrating <= 1'b1;
            timer       <= '0;
            windows     <= '0;
            drift       <= '0;
            drift_up    <= 1'b0;
        end else begin
            state     <= state_next;
            attempt   <= attempt_next;
            ratio_now <= ratio_next;
            timer     <= state_next == state ? timer + 1'b1 : '0;

            // requested ratio, and the end of calibration after the search of ratio 7
            if (req)
                target <= ratio;
            if (state == SEARCH && search_done && ratio_now == 3'd7)
                calibrating <= 1'b0;

            // windows since lock
            if (state != LOCKED)
                windows <= '0;
            else if (window_end && soon)
                windows <= windows + 1'b1;

            // consecutive windows with vctl off centre
            if (state != LOCKED) begin
                drift <= '0;
            end else if (window_end) begin
                if ((!vlow && !vhigh) || drift_due) begin
                    drift <= '0;
                end else if (drift_same) begin
                    drift <= drift + 1'b1;
                end else begin
                    drift    <= DRIFT_BITS'(1);
                    drift_up <= vlow;
                end
            end
        end
    end

    // ------------------------------------------------------------------------------
    // Divider program and loop controls
    // ------------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            band      <= 4'd15;
            p         <= '0;
            toggle    <= 1'b0;
            load      <= 1'b0;
            vset      <= 1'b1;
            bias_fast <= 1'b1;
            cp_en     <= 1'b0;
            clk_en    <= 1'b0;
            busy      <= 1'b1;
            cal_fail  <= 1'b0;
        end else begin
            // load toggles the cycle after band and p change
            toggle <= search_present || state == APPLY || state == RETUNE;
            if (search_present) begin
                band <= search_trial;
                p    <= ratio_now;
            end else if (state == APPLY || state == RETUNE) begin
                band <= code;
                p    <= ratio_now;
            end
            if (toggle)
                load <= ~load;

            vset      <= !closed;
            bias_fast <= state == BIAS && timer < TIMER_BITS'(BIAS_FAST - 1);
            cp_en     <= closed;

            // clk_en and busy follow lock at the edge where it falls, a cycle
            // before the sequencer sees the registered loss
            clk_en    <= state_next == LOCKED && !dropping;
            busy      <= state_next != LOCKED || dropping;
            cal_fail  <= state_next == FAIL;
        end
    end

endmodule
