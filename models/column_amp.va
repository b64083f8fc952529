// Written by mulcas views from build/signoff/column_amp/spec/values.csv; do not edit
// Column amplifier behavioural model

`include "disciplines.vams"

module column_amp(VDD, VSS, IN, OUT);
    inout VDD, VSS, IN, OUT;
    electrical VDD, VSS, IN, OUT, S;

    // Reset point
    parameter real i0 = 3.20274e-06 from (0:inf);
    parameter real vin0 = 0.798717065;

    // Load, degeneration and weak-inversion slope n UT
    parameter real rd = 491751.73 from (0:inf);
    parameter real rs = 44013.1979 from (0:inf);
    parameter real nut = 0.0557275452 from (0:inf);

    // Output capacitance and white current noise on OUT, in A^2/Hz
    parameter real cout = 1.1542522e-12 from [0:inf);
    parameter real sn = 3.06204751e-25 from [0:inf);

    real vgs0;

    analog begin
        // Place the reset current i0 at IN = vin0
        vgs0 = vin0 - i0 * rs;

        I(VDD, OUT) <+ V(VDD, OUT) / rd;
        I(S, VSS) <+ V(S, VSS) / rs;
        I(OUT, S) <+ i0 * limexp((V(IN, VSS) - V(S, VSS) - vgs0) / nut);
        I(OUT, VSS) <+ cout * ddt(V(OUT, VSS));
        I(OUT, VSS) <+ white_noise(sn, "out");
    end
endmodule
