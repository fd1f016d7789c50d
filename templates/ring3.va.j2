// {{ name }} behavioural model, written by python -m sesringsizer veriloga from {{ tuning_file }} and {{ push_file }}
// figures of the extracted {{ name }}, {{ stamp }}
// corner: {% for corner in corners %}{{ loop.index0 }} {{ corner.name }}{{ ", " if not loop.last }}{% endfor %}

`include "disciplines.vams"
`include "constants.vams"

module {{ name }}(VIN, PH0, PH1, PH2, VDDR, VSS);
    inout VIN, PH0, PH1, PH2, VDDR, VSS;
    electrical VIN, PH0, PH1, PH2, VDDR, VSS;

    parameter integer corner = 0 from [0:{{ corners | length - 1 }}];
    parameter real rout = 100 from (0:inf);
    parameter real sharpness = 4 from (0:inf);
    parameter real fmin = 1e6 from (0:inf);

    real vin, vdd, x, u, f_nom, dfdvdd, freq, idd, high, low, phase, shape;

    analog begin
        vin = V(VIN, VSS);
        vdd = V(VDDR, VSS);
{% for corner in corners %}

        // {{ corner.name }}: frequency in Hz, a cubic spline through the tune bench's points; current in A and
        // levels in V, linear between them
        {{ "if" if loop.first else "else if" }} (corner == {{ loop.index0 }}) begin
{% for segment in corner.segments %}
            {{ "if" if loop.first else "else if" }} ({{ segment.test }}) begin
                x = vin - {{ segment.start }};
                f_nom = {{ segment.f[0] }} + x * ({{ segment.f[1] }} + x * ({{ segment.f[2] }} + x * {{ segment.f[3] }}));
                idd = {{ segment.idd[0] }} + x * {{ segment.idd[1] }};
                high = {{ segment.high[0] }} + x * {{ segment.high[1] }};
                low = {{ segment.low[0] }} + x * {{ segment.low[1] }};
            end
{% endfor %}
            u = min(max(vin, {{ corner.push_lo }}), {{ corner.push_hi }}) - {{ corner.push_mid }};
            dfdvdd = {{ corner.push[0] }} + u * ({{ corner.push[1] }} + u * {{ corner.push[2] }});
        end
{% endfor %}

        // the ring runs at the tuning curve's frequency, moved by the supply's step from {{ vdd }} V
        freq = max(f_nom + dfdvdd * (vdd - {{ vdd }}), fmin);
        phase = idt(freq, 0);
        high = high + vdd - {{ vdd }};

        // each stage inverts and adds a sixth of a period, so PHn lags PH0 by 2n/3 of a period
        shape = 0.5 / tanh(sharpness);
        I(PH0, VSS) <+ (V(PH0, VSS) - low - (high - low) * (0.5 + shape * tanh(sharpness * sin(`M_TWO_PI * phase)))) / rout;
        I(PH1, VSS) <+ (V(PH1, VSS) - low - (high - low) * (0.5 + shape * tanh(sharpness * sin(`M_TWO_PI * (phase - 2.0 / 3.0))))) / rout;
        I(PH2, VSS) <+ (V(PH2, VSS) - low - (high - low) * (0.5 + shape * tanh(sharpness * sin(`M_TWO_PI * (phase - 4.0 / 3.0))))) / rout;

        // supply current scales with the frequency
        I(VDDR, VSS) <+ idd * freq / max(f_nom, fmin);
    end
endmodule
