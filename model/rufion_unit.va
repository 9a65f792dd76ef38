// Rufion transconductor unit

`include "disciplines.vams"
`include "constants.vams"

module rufion_unit(inp, inn, out, cm, ref);
    inout inp, inn, out, cm, ref;
    electrical inp, inn, out, cm, ref;
    electrical lag;

    parameter real gm = 200e-6 from (0:inf);
    parameter real vov = 0.1 from (0:inf);
    parameter real gout = 1e-6 from [0:inf);
    parameter real cdiff = 200e-15 from [0:inf);
    parameter real ccm = 50e-15 from [0:inf);
    parameter real cout = 100e-15 from [0:inf);
    parameter real fp = 1e9 from (0:inf);

    // The lag node holds the output current as a voltage across one ohm.
    real vd, ipair;

    analog begin
        // pair's large-signal current, slope gm at balance, full scale gm vov
        vd = V(inp, inn);
        ipair = gm * vov * tanh(vd / vov);

        // excess phase, one pole at fp
        I(lag) <+ V(lag) - ipair;
        I(lag) <+ ddt(V(lag)) / (`M_TWO_PI * fp);

        // output current, capacitance, and conductance to the common mode
        // The conductance returns to cm, where the X- loop holds the output, so a large gout
        // does not pull the output off vcm and overdrive the next unit's tanh.
        I(ref, out) <+ V(lag);
        I(out, ref) <+ ddt(cout * V(out, ref));
        I(out, cm) <+ gout * V(out, cm);

        // input capacitance, across the pair and from each gate
        I(inp, inn) <+ ddt(cdiff * V(inp, inn));
        I(inp, ref) <+ ddt(ccm * V(inp, ref));
        I(inn, ref) <+ ddt(ccm * V(inn, ref));
    end
endmodule
