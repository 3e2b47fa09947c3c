// ------------------------------------------------------------------------------
// fbosc.va  --  oscillator and dividers as one feedback phase integrator
// ------------------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

module lasova_fbosc(vdd, vss, vctl, fb);
    inout vdd, vss, fb;
    input vctl;
    electrical vdd, vss, vctl, fb;
    electrical phase;

    parameter real fvco   = 7.0e9;
    parameter real kvco   = 4.0e9;
    parameter real vzero  = 0.35;
    parameter real ratio  = 28.0 from (0:inf);
    parameter real phase0 = 0.0;
    parameter real sharp  = 20.0;
    parameter real fmin   = 0.1e9;

    real freq;

    analog begin
        freq = fvco + kvco * (V(vctl, vss) - vzero);
        if (freq < fmin) freq = fmin;

        // Feedback phase in cycles; the start phase sits outside the integral,
        // because the integral's initial value holds only at the operating point.
        V(phase) <+ phase0 + idt(freq / ratio, 0.0);

        // rising edge where the phase passes a whole cycle
        V(fb, vss) <+ V(vdd, vss) * (0.5 + 0.5 * tanh(sharp * sin(`M_TWO_PI * V(phase))));
    end
endmodule
