`include "constants.vams"
`include "disciplines.vams"

module pixel(LO, HI, OUT, PH, VDD, VSS);
    inout LO, HI, OUT, VDD, VSS;
    input PH;
    electrical LO, HI, OUT, PH, VDD, VSS, tap;

    parameter real kappa = 0.6 from (0:1];
    parameter real beta = 14 from (0:inf);
    parameter real voffset = 0;
    parameter real ispec = 1u from (0:inf);
    parameter real vearly = 35 from (0:inf);
    parameter real rsegment = 1.6k from (0:inf);
    parameter real vbase = 1.0;
    parameter real rsense = 1k from (0:inf);

    real ibase, itail, inversion, slope, share, itap, ifeedback;

    analog begin
        // ladder halves
        I(LO, tap) <+ V(LO, tap) * 2 / rsegment;
        I(tap, HI) <+ V(tap, HI) * 2 / rsegment;

        // the stand-in pulls the base current out of PH, which rests near vbase
        I(PH, VSS) <+ (V(PH, VSS) - vbase) / rsense;
        ibase = max((vbase - V(PH, VSS)) / rsense, 0);
        itail = (beta + 1) * ibase;
        I(VDD, VSS) <+ itail;

        // pair, with its transconductance falling toward moderate inversion
        inversion = itail / (2 * ispec);
        slope = 2 * kappa / (1 + sqrt(1 + 4 * inversion));
        share = tanh(slope * (V(tap, OUT) - voffset) / (2 * $vt));

        // mirror, whose output gains with its own source-drain voltage
        itap = itail * (1 + share) / 2;
        ifeedback = itail * (1 - share) / 2;
        I(VDD, OUT) <+ itap * (1 + V(VDD, OUT) / vearly) - ifeedback;
    end
endmodule
