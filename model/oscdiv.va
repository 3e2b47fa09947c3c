// ------------------------------------------------------------------------------
// oscdiv.va  --  oscillator and both dividers as one phase integrator
// ------------------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

module lasova_oscdiv(vdd, vss, vctl, scale, band3, band2, band1, band0, p2, p1, p0, fb, cycles);
    inout vdd, vss, fb, cycles;
    input vctl, scale, band3, band2, band1, band0, p2, p1, p0;
    electrical vdd, vss, vctl, scale, band3, band2, band1, band0, p2, p1, p0, fb, cycles;
    electrical phase;

    // ------------------------------------------------------------------------------
    // Band table, frequency at vmid (Hz) and gain (Hz/V)
    // ------------------------------------------------------------------------------
    parameter real f0  = 8.5942e9;   parameter real k0  = 4.9110e9;
    parameter real f1  = 8.1645e9;   parameter real k1  = 4.6654e9;
    parameter real f2  = 7.7562e9;   parameter real k2  = 4.4321e9;
    parameter real f3  = 7.3684e9;   parameter real k3  = 4.2105e9;
    parameter real f4  = 7.0000e9;   parameter real k4  = 4.0000e9;
    parameter real f5  = 6.6500e9;   parameter real k5  = 3.8000e9;
    parameter real f6  = 6.3175e9;   parameter real k6  = 3.6100e9;
    parameter real f7  = 6.0016e9;   parameter real k7  = 3.4295e9;
    parameter real f8  = 5.7015e9;   parameter real k8  = 3.2580e9;
    parameter real f9  = 5.4165e9;   parameter real k9  = 3.0951e9;
    parameter real f10 = 5.1456e9;   parameter real k10 = 2.9404e9;
    parameter real f11 = 4.8884e9;   parameter real k11 = 2.7933e9;
    parameter real f12 = 4.6439e9;   parameter real k12 = 2.6537e9;
    parameter real f13 = 4.4117e9;   parameter real k13 = 2.5210e9;
    parameter real f14 = 4.1912e9;   parameter real k14 = 2.3949e9;
    parameter real f15 = 3.9816e9;   parameter real k15 = 2.2752e9;

    parameter real vmid   = 0.35;
    parameter real fmin   = 0.1e9;
    parameter real fmax   = 20.0e9;
    parameter real sharp  = 20.0;
    parameter real phase0 = 0.0 from [0:1);

    integer code, ratio;
    real    fmid, kvco, freq, vhalf, cycle, left;

    analog begin
        vhalf = 0.5 * V(vdd, vss);

        // band code and ratio from the divider's retimed registers
        code = 0;
        if (V(band3, vss) > vhalf) code = code + 8;
        if (V(band2, vss) > vhalf) code = code + 4;
        if (V(band1, vss) > vhalf) code = code + 2;
        if (V(band0, vss) > vhalf) code = code + 1;
        ratio = 14;
        if (V(p2, vss) > vhalf) ratio = ratio + 8;
        if (V(p1, vss) > vhalf) ratio = ratio + 4;
        if (V(p0, vss) > vhalf) ratio = ratio + 2;

        case (code)
             0: begin fmid = f0;  kvco = k0;  end
             1: begin fmid = f1;  kvco = k1;  end
             2: begin fmid = f2;  kvco = k2;  end
             3: begin fmid = f3;  kvco = k3;  end
             4: begin fmid = f4;  kvco = k4;  end
             5: begin fmid = f5;  kvco = k5;  end
             6: begin fmid = f6;  kvco = k6;  end
             7: begin fmid = f7;  kvco = k7;  end
             8: begin fmid = f8;  kvco = k8;  end
             9: begin fmid = f9;  kvco = k9;  end
            10: begin fmid = f10; kvco = k10; end
            11: begin fmid = f11; kvco = k11; end
            12: begin fmid = f12; kvco = k12; end
            13: begin fmid = f13; kvco = k13; end
            14: begin fmid = f14; kvco = k14; end
            default: begin fmid = f15; kvco = k15; end
        endcase

        freq = V(scale, vss) * (fmid + kvco * (V(vctl, vss) - vmid));
        if (freq < fmin) freq = fmin;
        if (freq > fmax) freq = fmax;

        // fb phase in cycles; one fb cycle is ratio oscillator cycles
        V(phase) <+ phase0 + idt(freq / ratio, 0.0);
        V(fb, vss) <+ V(vdd, vss) * (0.5 + 0.5 * tanh(sharp * sin(`M_TWO_PI * V(phase))));

        // oscillator phase in cycles, which is the tile clock's
        V(cycles) <+ idt(freq, 0.0);

        // The slicer sees fb only at time points, so the step shrinks toward each
        // rising edge and the edge lands within a fraction of a picosecond.
        cycle = V(phase) - floor(V(phase));
        left = (1.0 - cycle) * ratio / freq;
        $bound_step(0.3 * left + 0.2e-12);
    end
endmodule
