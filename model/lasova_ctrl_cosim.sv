// ------------------------------------------------------------------------------
// lasova_ctrl_cosim.sv  --  controller pins as two vectors for d_cosim
// ------------------------------------------------------------------------------
// d_cosim maps the first node of each XSPICE vector to the top bit.
`timescale 1ps/1ps

module lasova_ctrl_cosim (
    input  logic [22:0] pins_in,
    output logic [24:0] pins_out
);

    lasova_ctrl ctrl (
        .\ref      (pins_in[22]),
        .rst_n     (pins_in[21]),
        .fb        (pins_in[20]),
        .vlow      (pins_in[19]),
        .vhigh     (pins_in[18]),
        .req       (pins_in[17]),
        .ratio     (pins_in[16:14]),
        .fast_mode (pins_in[13]),
        .we        (pins_in[12]),
        .addr      (pins_in[11:8]),
        .wdata     (pins_in[7:0]),
        .band      (pins_out[24:21]),
        .p         (pins_out[20:18]),
        .load      (pins_out[17]),
        .pc_en     (pins_out[16]),
        .cp_en     (pins_out[15]),
        .vset      (pins_out[14]),
        .bias_fast (pins_out[13]),
        .clk_en    (pins_out[12]),
        .lock      (pins_out[11]),
        .lol       (pins_out[10]),
        .busy      (pins_out[9]),
        .cal_fail  (pins_out[8]),
        .rdata     (pins_out[7:0])
    );

    // ------------------------------------------------------------------------------
    // Pin trace
    // ------------------------------------------------------------------------------
    // Every change of the pins goes to ctrl_trace.txt in the working folder, time
    // in ps, so that Verilator can replay the inputs with line coverage. The unit
    // of 1 ps is also the precision in which d_cosim steps the simulation.
    //
    // Each change is flushed at once: ngspice -b exits without stopping VVP, so
    // the final block runs only if the circuit is removed first (remcirc).
    integer      trace;
    logic [22:0] last_in;
    logic [24:0] last_out;

    initial begin
        trace = $fopen("ctrl_trace.txt", "w");
        if (trace == 0)
            $fatal(1, "cannot open ctrl_trace.txt");
        last_in  = 'x;
        last_out = 'x;
        forever begin
            if (pins_in !== last_in)
                $fdisplay(trace, "in %0d %b", $time, pins_in);
            if (pins_out !== last_out)
                $fdisplay(trace, "out %0d %b", $time, pins_out);
            $fflush(trace);
            last_in  = pins_in;
            last_out = pins_out;
            @(pins_in or pins_out);
        end
    end

    final
        $fclose(trace);

endmodule
